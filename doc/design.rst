Design of the 8-bit DAC on SKY130
=================================

The proof block ``dac8_sky130`` is a segmented current-steering DAC of 8 bits, 4 unary and 4 binary, with 100 nA
per LSB at 1 MS/s on sky130A at 1.8 V +-10%. It drives two 10 kOhm loads of 1 pF each, returned to VDDA. The unit
current source ``dac8_unit``, the switch slice ``dac8_switch``, the bias ``dac8_bias``, the segment latch
``dac8_latch``, the unit array ``dac8_array`` and the analog core ``dac8_core`` are drawn and signed off in DRC and
LVS, and the core's linearity rows hold after extraction. The logic row ``dac8_logic`` and the top block are
netlists only, and the benches of the whole block run on their schematic. The open items are listed in
``signoff/pending``.

The block
---------

The block has 255 identical unit current sources. Each unary segment, U1 to U15, joins 16 units, and the binary
segments B0 to B3 join 1, 2, 4 and 8. Every segment has a switch slice in the analog core, with an NMOS cascode, a
PMOS switch pair in triode and two half-area PMOS dummies against clock feedthrough, and a latch in the logic row
that drives the pair. The switch to OUTP takes QN, so a segment whose bit is 1 draws its current through the OUTP
load, and OUTN - OUTP rises with the code. One LSB is 1 mV at each output.

The decoder turns the 4 MSBs into 15 thermometer lines and passes the 4 LSBs through gates of the same type. The
latches are transparent while CLK is high and hold while it is low. D changes only while CLK is low, so every
latch opens on settled data at the rising edge, all 19 switches move together and the decode gates never glitch
into the switches. Step, glitch and settling times are measured from the rising CLK edge at VDDD/2.

VDDA and VDDD are separate supplies, each inside its own tolerance, so VDDD can sit 0.36 V below VDDA. The off
switch then sees a source-gate voltage of 0.36 V, and that case sets the switch length.

.. table:: Ports of dac8_sky130

   +------------+-----------+-------------------------------------------------------------------------------+
   | Port       | Direction | Description                                                                   |
   +============+===========+===============================================================================+
   | D0 to D7   | input     | offset-binary code, D7 the MSB, which may change only while CLK is low        |
   +------------+-----------+-------------------------------------------------------------------------------+
   | CLK        | input     | the output follows the code from the rising edge                              |
   +------------+-----------+-------------------------------------------------------------------------------+
   | IREF       | input     | 400 nA sunk into the reference units                                          |
   +------------+-----------+-------------------------------------------------------------------------------+
   | OUTP, OUTN | output    | current outputs into loads returned to VDDA, OUTN - OUTP rising with the code |
   +------------+-----------+-------------------------------------------------------------------------------+
   | VDDA       | supply    | array, slices and bias                                                        |
   +------------+-----------+-------------------------------------------------------------------------------+
   | VDDD       | supply    | logic row, no more than 0.36 V below VDDA                                     |
   +------------+-----------+-------------------------------------------------------------------------------+
   | VSS        | supply    | ground                                                                        |
   +------------+-----------+-------------------------------------------------------------------------------+

The rows of the block and its corners are locked in ``signoff/dac8_sky130.limits.toml``, and the rows of the cells
and of the supply skew are ours, in ``signoff/dac8_sky130.toml``. Every row applies at all three corners unless
the table names one. A stretch row is reported without gating the verdict.

.. table:: Corners of signoff/dac8_sky130.limits.toml

   +---------+---------+--------+-------------+---------------------------------+
   | Corner  | Process | Supply | Temperature | Wiring                          |
   +=========+=========+========+=============+=================================+
   | tt      | tt      | 1.80 V | 27 C        |                                 |
   +---------+---------+--------+-------------+---------------------------------+
   | ss_cold | ss      | 1.62 V | -40 C       | high resistance and capacitance |
   +---------+---------+--------+-------------+---------------------------------+
   | ff_hot  | ff      | 1.98 V | 125 C       | low resistance and capacitance  |
   +---------+---------+--------+-------------+---------------------------------+

.. table:: Locked rows of signoff/dac8_sky130.limits.toml

   +-----------------+---------------------------+---------------------------+---------------------------------+
   | Row             | Figure                    | Limit                     | Meaning                         |
   +=================+===========================+===========================+=================================+
   | linearity_yield | mc.linear_ok              | at least 36 of 40 samples | samples with DNL <= 0.5 LSB,    |
   |                 |                           |                           | INL <= 1 LSB                    |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | dnl_nominal     | dc.dnl_max                | at most 0.5 LSB           | worst DNL without mismatch      |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | inl_rout_share  | dc.inl_max                | at most 0.5 LSB           | worst INL without mismatch      |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | full_scale      | dc.full_scale_ua          | 22.95 to 28.05 uA         | full-scale output current       |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | supply_current  | fft.idd_ua                | at most 32 uA             | total supply current            |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | settling_rise,  | step.settle_rise_ns,      | at most 400 ns            | full-scale step to 0.5 LSB      |
   | settling_fall   | step.settle_fall_ns       |                           |                                 |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | sfdr            | fft.sfdr_db               | at least 48 dB            | SFDR without mismatch           |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | area            | dac8_sky130.area_um2      | at most 50,000 um2        | bounding box of the whole block |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | noise_ratio     | noise.q_to_thermal        | at least 10               | quantisation over thermal noise |
   |                 |                           |                           | density, at mid-scale (code     |
   |                 |                           |                           | 128) and Fs/2                   |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | settling_model  | step.settling_model_ratio | 0.5 to 2                  | ngspice settling over the       |
   |                 |                           |                           | three-pole model                |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | glitch_area     | glitch.glitch_area_pvs    | stretch                   | mid-scale glitch area           |
   +-----------------+---------------------------+---------------------------+---------------------------------+
   | sfdr_mismatch   | mc.sfdr_static_db         | stretch, 40 samples       | static SFDR with mismatch       |
   +-----------------+---------------------------+---------------------------+---------------------------------+

.. table:: Our rows in signoff/dac8_sky130.toml

   +--------------------+--------------------------+---------------------------+---------------------------------+
   | Row                | Figure                   | Limit                     | Meaning                         |
   +====================+==========================+===========================+=================================+
   | segment_current    | segment.segment_ua       | 1.52 to 1.68 uA           | MSB segment current             |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | segment_rout       | segment.rout_mohm        | at least 275 MOhm         | MSB segment output resistance   |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | off_switch_leakage | segment.off_leak_na      | at most 1.3 nA            | off switch current into OUTN    |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | bias_vb1           | bias.vb1_v               | 0.49 to 0.69 V            | VB1 of the reference units      |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | bias_vb2           | bias.vb2_v               | 1.02 to 1.48 V            | VB2 of the generator            |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | bias_vb2_window    | bias.vb2_margin_mv       | at least 0 mV             | VB2 inside the sizing's guarded |
   |                    |                          |                           | window                          |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | latch_crossing     | latch.crossing_margin_mv | at least 0 mV             | VpSW less the crossing of Q and |
   |                    |                          |                           | QN                              |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | latch_level_high   | latch.level_high_pct     | at least 97% of VDDD      | Q and QN high                   |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | latch_level_low    | latch.level_low_pct      | at most 3% of VDDD        | Q and QN low                    |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | latch_delay        | latch.delay_ns           | at most 40 ns             | CLK to the crossing of Q and QN |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | dnl_vddd_low       | dc_skew.dnl_max          | at most 0.5 LSB at ff_hot | worst DNL, VDDD 0.36 V below    |
   |                    |                          |                           | VDDA                            |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | inl_vddd_low       | dc_skew.inl_max          | at most 0.5 LSB at ff_hot | worst INL, VDDD 0.36 V below    |
   |                    |                          |                           | VDDA                            |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | linearity_vddd_low | mc_skew.linear_ok        | at least 36 of 40 samples | as linearity_yield, the off     |
   |                    |                          | at ff_hot                 | gates 0.36 V below VDDA         |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | unit_noise         | noise_unit.unit_noise_pa | stretch                   | drain noise of one unit at      |
   |                    |                          |                           | I_LSB and Fs/2                  |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | core_dnl, core_inl | dc_core.dnl_max,         | at most 0.5 LSB           | the drawn core with its wire    |
   |                    | dc_core.inl_max          |                           | resistance, without mismatch    |
   +--------------------+--------------------------+---------------------------+---------------------------------+
   | core_wiring_inl    | dc_core.wiring_inl_lsb   | stretch                   | INL that the wire resistance    |
   |                    |                          |                           | adds                            |
   +--------------------+--------------------------+---------------------------+---------------------------------+

The stretch row ``core_wiring_predicted`` prints ``dc_core.predicted_inl_lsb``, the wiring's share that the tiler's
IR drop predicts. The segment rows hold OUTP at its full-scale level and the off switch's gate at the low limit of
VDDD. The bias rows run at IREF of 360, 400 and 440 nA, and the latch rows in both directions with VDDD at the
corner's supply and 0.36 V below VDDA. Only ff_hot's supply reaches the skew of the port table, so the skew rows
run there alone.

linearity_yield, sfdr_mismatch and linearity_vddd_low run on the extracted core. Until the whole block is drawn,
its other locked rows stay on the pending list and signoff holds each of them to the schematic, except area. The
pending list is locked and takes no row of ours, so dnl_vddd_low and inl_vddd_low stay stretch rows, and a goal
on each row's schematic figure, at the row's own limit, fails signoff when the schematic misses it.

Sizing
------

``beacon-weights size specs/dac8_sky130.py`` runs the steps of the thesis's design strategy (Section 3.1) in its
order, one function a step, then the latch step of Section 3.2 and the bias, and writes
``build/sky130/sizing.json``. At commit 15ac2b1 it took about 3 s, most of it in the bias step's grid.

.. table:: Sizing steps, beacon-weights size at commit 15ac2b1 with the committed kit table

   +---------+-------------------+--------------------------------------------------------------------------------+
   | Section | Step              | Result                                                                         |
   +=========+===================+================================================================================+
   | 3.1.1   | segmentation      | 4 unary and 4 binary bits are fixed by the spec. Half of the 1 LSB INL limit,  |
   |         |                   | by (2.21), allows a unit sigma of 6.26%, and the DNL limit by (2.22) allows    |
   |         |                   | more, so INL binds.                                                            |
   +---------+-------------------+--------------------------------------------------------------------------------+
   | 3.1.2   | unit area         | W = 1.5 um, L = 10 um. The guard S = 2.13 makes 36 of 40 samples pass with 99% |
   |         |                   | confidence. The unit sigma is 2.93%, the worse of the two model libraries at   |
   |         |                   | its worst corner. A behavioural Monte Carlo of the array (4,000 samples, seed  |
   |         |                   | 7) passes 97.7% of arrays against the 96.7% needed.                            |
   +---------+-------------------+--------------------------------------------------------------------------------+
   | 3.1.3   | load resistance   | R_L is fixed. The output pole settles a full-scale step to 0.5 LSB in 62 ns of |
   |         |                   | the 1,000 ns period.                                                           |
   +---------+-------------------+--------------------------------------------------------------------------------+
   | 3.1.4   | LSB current       | I_LSB is fixed. Quantisation noise is 712 times the units' own thermal noise   |
   |         |                   | of (2.36) at 125 C, which leaves out the noise of the bias that all units      |
   |         |                   | share, against the 10 of (3.2).                                                |
   +---------+-------------------+--------------------------------------------------------------------------------+
   | 3.1.5   | output resistance | R_LSB of at least 0.65 GOhm holds (3.4) to 0.5 LSB. At that resistance the     |
   |         |                   | end-point INL of OUTN - OUTP over all codes is 1.9e-4 LSB, and (2.18) gives an |
   |         |                   | SFDR of 120.2 dB.                                                              |
   +---------+-------------------+--------------------------------------------------------------------------------+
   | 3.1.6   | current source    | VB1 = 0.596 V at tt, inversion coefficient 0.83.                               |
   +---------+-------------------+--------------------------------------------------------------------------------+
   | 3.1.7   | switch            | Switches 0.84/0.5 um and dummies 0.42/0.5 um, the shortest length whose off    |
   |         |                   | leakage at 125 C, with VDDD 0.36 V below VDDA, costs no more than 0.25 LSB for |
   |         |                   | 19 slices (0.146 LSB).                                                         |
   +---------+-------------------+--------------------------------------------------------------------------------+
   | 3.1.7   | cascode and VB2   | Cascode 0.5/0.5 um. VB2 = 1.170 V, in the window of 0.919 to 1.420 V at 1.62 V |
   |         |                   | with mismatch at the guard S. The guards are 28.0 mV below and 32.2 mV above.  |
   +---------+-------------------+--------------------------------------------------------------------------------+
   |         | bias              | Chosen from 6,912 candidates. The generator's VB2 clears its window by 113 mV  |
   |         |                   | at its worst corner, and the branch draws 200 nA from VDDA.                    |
   +---------+-------------------+--------------------------------------------------------------------------------+

The sizing then asserts its invariants, among them that the output resistance and the off leakage together cost no
more than the 0.5 LSB share (0.165 LSB). It also evaluates the settling and feedthrough models at each corner for
``make check-models``.

The text copy of the thesis garbles several expressions, and the tests hold each reading to a figure that the
thesis states. (2.17) is read without its V_DD G_LSB X current, which is a gain error, and the sizing computes
beside (3.4) the end-point INL of OUTN - OUTP, which is what the dc bench measures. A reading that kept that
current asked 4.40 GOhm of the LSB source, and the segment_rout row keeps the 275 MOhm that came from it, which
the segment holds with margin. The square-law form of (3.1) asks 158 um2 for the unit, because the unit sits in
moderate inversion, where 2/(VGS - Vt) overstates gm/ID, so the sizing uses the kit table's measured sigma(ID)/ID
x sqrt(WL) instead.

The guards of the VB2 window combine the terms of (2.28) and (2.33) as a root-sum-square of their one-sigma
magnitudes, times S. Added with their signs the terms partly cancel, and the guard then implied a smaller sigma
than the cascode's own threshold term, which dominates both guards at 13.2 mV in the kit table.

Kit table
~~~~~~~~~

``make kit-table KIT=sky130A`` characterises the kit's transistors in ngspice with both model libraries and writes
the committed kit table ``beacon_weights/kits/sky130a/table.json``. It holds the Early voltage at every length and the unit
mismatch at lengths from 2 to 20 um, on a grid of currents from 1 nA to 10 uA at 1, 2 and 5 a decade, in which the
sizing interpolates in log current. The cascode, switch and bias sizes have their mismatch at their own bias at
all three corners, and the switch its off current at lengths from 0.15 to 2 um. For the VB2 window the table holds
the EKV fit at ss and ff, drain sweeps of every nfet length at each current, and the same sweeps of the pfet at W
1 um. Each sweep gives its knee by the rule of ``beacon_weights/knee.py``, which the window check also applies to
its own curves. That rule finds no knee where a large overdrive leaves too gentle a curve, which happens only at
1 uA and above, and such points are listed in the table's meta and left out.

At commit 635e16a two runs wrote the same table byte for byte, with 12.4 GB at the peak over all ngspice
processes. The run at commit 15ac2b1 took 443 s.

Other specs
~~~~~~~~~~~

``make sweep`` sizes the 36 specs of ``tests/cases/spec_sweep.py``, from 6 to 10 bits, I_LSB from 5 nA to 1 uA,
update rates from 100 kS/s to 20 MS/s and yields up to 0.99999, and ``tests/test_sweep.py`` holds each to its
outcome. At commit 15ac2b1 it took 31 s, and 28 specs were sized and 8 refused by the step and the inequality that
fails.

.. table:: Specs that the sizing refuses, make sweep at commit 15ac2b1

   +-------------------------------+-------+--------------------------------------------------------------------+
   | Case                          | Step  | Reason                                                             |
   +===============================+=======+====================================================================+
   | 1.2 V supply                  | 3.1.7 | The window is closed. The switch does not conduct at the lowest    |
   |                               |       | output (VSG 0.83 V against \|Vt\| 1.04 V at ss), so the upper edge |
   |                               |       | falls far below the lower edge of 0.919 V.                         |
   +-------------------------------+-------+--------------------------------------------------------------------+
   | 10 bits at 100 nA and 10 kOhm | 3.1.7 | The same, with a full-scale drop of 1.02 V.                        |
   +-------------------------------+-------+--------------------------------------------------------------------+
   | 10 bits at 20 and 50 nA       | 3.1.7 | The cascode of a 32 or 64 unit segment can't reach the g'm that    |
   |                               |       | keeps the node-2 pole five times above the output pole (15.1       |
   |                               |       | against 25.2 uS, and 18.6 against 21.7 uS).                        |
   +-------------------------------+-------+--------------------------------------------------------------------+
   | 5 nA with 200 kOhm at 1 MS/s  | 3.1.3 | The output pole needs 1,247 ns to settle against the 1,000 ns      |
   |                               |       | period.                                                            |
   +-------------------------------+-------+--------------------------------------------------------------------+
   | 20 MS/s                       | 3.1.3 | 62 ns against 50 ns.                                               |
   +-------------------------------+-------+--------------------------------------------------------------------+
   | supply tolerance of 15%       | kit   | 2.07 V exceeds the 1.98 V of the 1.8 V core devices.               |
   +-------------------------------+-------+--------------------------------------------------------------------+
   | 0.5 nA                        | 3.1.2 | Below the kit table's 1 nA.                                        |
   +-------------------------------+-------+--------------------------------------------------------------------+

The 6-bit trim design (3 + 3 bits, 20 nA, 50 kOhm loads, 100 kS/s) sizes to a unit of 1.5/16 um, a cascode of
0.5/0.5 um and switches of 0.84/1 um, where the leakage at the supply skew sets the length.

Unit
----

.. table:: Ports of dac8_unit

   +------+-----------+----------------------------------------------------+
   | Port | Direction | Description                                        |
   +======+===========+====================================================+
   | D    | output    | drain, to the segment line                         |
   +------+-----------+----------------------------------------------------+
   | VB1  | input     | gate bias from the diode-connected reference units |
   +------+-----------+----------------------------------------------------+
   | VSS  | supply    | source, body and the cell's own p-tap              |
   +------+-----------+----------------------------------------------------+

The cells are drawn on the primitives of ``beacon_weights/kits/sky130a/draw.py``, a device strip, a contact stack,
a tap, a rail and a via, so the cell code names no layer or rule of the kit. The unit's channel runs along y, with
a floating dummy poly line beyond each end and a p-tap column along its left side. Every unit carries its own tap,
so every unit sees the same surroundings and no n-diffusion of the array lies more than a few um from a tap. VSS
and VB1 are met1 rails from edge to edge, for abutment in rows of 32, and D rises to a met2 stub.

Switch slice
------------

.. table:: Ports of dac8_switch

   +------------+-----------+-----------------------------------------------------------------------------+
   | Port       | Direction | Description                                                                 |
   +============+===========+=============================================================================+
   | N2         | input     | the segment line, the cascode's source                                      |
   +------------+-----------+-----------------------------------------------------------------------------+
   | VB2        | input     | cascode gate bias                                                           |
   +------------+-----------+-----------------------------------------------------------------------------+
   | Q, QN      | input     | switch drive from the latch. QN low steers the segment's current into OUTP. |
   +------------+-----------+-----------------------------------------------------------------------------+
   | OUTP, OUTN | output    | current outputs, into loads returned to VDDA                                |
   +------------+-----------+-----------------------------------------------------------------------------+
   | VDDA       | supply    | nwell of the switches and dummies                                           |
   +------------+-----------+-----------------------------------------------------------------------------+
   | VSS        | supply    | body of the cascode                                                         |
   +------------+-----------+-----------------------------------------------------------------------------+

The slice is a mirror image about its centre line except for one met2 bridge where Q and QN cross.

The segment bench holds 16 units and one slice on their extracted netlists, with OUTP pulled to its full-scale
level by a stand-in current of 239 x I_LSB. Its bias is the block's own, four reference units fed with 4 x I_LSB
for VB1 and a ``dac8_bias`` on the same VB1 for VB2.

.. table:: Segment bench, extracted, signoff in CI at commit f8a6e83

   +--------------------+----------+---------+------------------------+
   | Row                | Worst    | Corner  | Range over the corners |
   +====================+==========+=========+========================+
   | segment_current    | 1.584 uA | ss_cold | 1.584 to 1.588 uA      |
   +--------------------+----------+---------+------------------------+
   | segment_rout       | 988 MOhm | ss_cold | 988 to 1,663 MOhm      |
   +--------------------+----------+---------+------------------------+
   | off_switch_leakage | 0.774 nA | ff_hot  | 0.61 fA to 0.774 nA    |
   +--------------------+----------+---------+------------------------+

The kit table gives 0.771 nA for the same off switch, from a separate ngspice run on a lone device. The sizing's
model of the segment's output resistance gives 1.10 GOhm from the tt figures of the kit table, with the cascode
read at its own current density.

Bias
----

.. table:: Ports of dac8_bias

   +------+-----------+------------------------------------------------------+
   | Port | Direction | Description                                          |
   +======+===========+======================================================+
   | VB1  | input     | gate of the reference units, which the copies mirror |
   +------+-----------+------------------------------------------------------+
   | VB2  | output    | cascode gate bias from the generator                 |
   +------+-----------+------------------------------------------------------+
   | VDDA | supply    | source and nwell of the PMOS mirror, and its n-tap   |
   +------+-----------+------------------------------------------------------+
   | VSS  | supply    | sources and bodies of the NMOS, and the p-taps       |
   +------+-----------+------------------------------------------------------+

IREF, 400 nA from outside the block, flows into four diode-connected ``dac8_unit`` instances in the array's dummy
ring, so VB1 is the gate voltage of the units themselves. ``dac8_bias`` copies VB1 with one more unit, whose drain
sinks 100 nA from a PMOS mirror on VDDA. The mirror's output feeds the VB2 generator, two diode-connected NMOS in
series. The top one, whose body is at VSS like the cascode's, stands for the cascode, and the bottom one adds its
own VGS. VB2 therefore moves the same way as the window's lower edge, VGS of the cascode plus VDSAT of the units,
over process and temperature, but about twice as far, because it holds two thresholds. A stack whose bottom device
takes its gate from VB2 would follow the edge more closely, but can't rise above about 0.83 V at 200 nA. The bias
has no state with zero current, because IREF is forced from outside.

.. table:: Devices of dac8_bias, sizing at commit 15ac2b1

   +-------------------------+-----------+----------+-----------+-------------+
   | Device                  | Model     | W/L (um) | Instances | Current     |
   +=========================+===========+==========+===========+=============+
   | VB1 copy                | nfet_01v8 | 1.5/10   | 1         | 100 nA      |
   +-------------------------+-----------+----------+-----------+-------------+
   | mirror diode and output | pfet_01v8 | 4/1      | 1 each    | 100 nA each |
   +-------------------------+-----------+----------+-----------+-------------+
   | generator, top          | nfet_01v8 | 4/10     | 1         | 100 nA      |
   +-------------------------+-----------+----------+-----------+-------------+
   | generator, bottom       | nfet_01v8 | 2/10     | 1         | 100 nA      |
   +-------------------------+-----------+----------+-----------+-------------+

The sizing step ``bias`` searches two copy counts, six mirror sizes and 24 sizes for each generator device. At
every corner it computes the MSB segment's window with that corner's own EKV fits, drain sweeps and temperature,
and moves each edge in by S times the root-sum-square of its terms. The thesis puts the lower edge at VGS of the
cascode plus VDSAT of the units, but there the segment has too little current and output resistance at ss_cold.
The step therefore takes the lowest VB2 at which the segment's output resistance keeps the segment_rout row, or
the units' knee if that lies higher, and this binds at every corner. The upper edge comes from (2.25) and is
capped at the highest VB2 that the generator can make, the supply less the knee of the mirror's output, and the
cap binds at every corner.

The generator's VB2 must clear both edges by S times its own sigma, and the step takes the candidate with the
largest clearance at its worst corner. The generator's sigma adds both diodes' VGS mismatch and the spread of its
current, 9.9% in all and mostly from the mirror pair, times its slope in ln I. The cap's sigma is the slope of the
mirror's knee in ln I times the spread of the output's current density. That slope comes from the kit table's
knees rather than the EKV form, because in a one-off run of the mirror pair alone at tt, not kept in the
repository, the knee moved by 0.11 mV for each millivolt of gate offset, 2.4 times the slope of the EKV form.

.. table:: VB2 window by corner, sizing at commit 15ac2b1

   +---------+---------+-------------+------------------+----------+---------------------------+
   | Corner  | VB1     | Generator's | Guarded window   | Sigma of | Sigma of the lower edge,  |
   |         |         | VB2         |                  | VB2      | cascode's upper edge, cap |
   +=========+=========+=============+==================+==========+===========================+
   | tt      | 0.596 V | 1.244 V     | 0.954 to 1.699 V | 11.5 mV  | 13.2, 15.1, 0.67 mV       |
   +---------+---------+-------------+------------------+----------+---------------------------+
   | ss_cold | 0.657 V | 1.389 V     | 0.994 to 1.526 V | 9.8 mV   | 13.2, 15.1, 0.78 mV       |
   +---------+---------+-------------+------------------+----------+---------------------------+
   | ff_hot  | 0.520 V | 1.060 V     | 0.917 to 1.868 V | 14.2 mV  | 13.2, 15.1, 0.63 mV       |
   +---------+---------+-------------+------------------+----------+---------------------------+

The bias bench feeds the four reference units from an ideal IREF and ``dac8_bias`` from VDDA, on the extracted
netlists. The margin row reads the corner's guarded window from ``sizing.json`` and prints the nearer distance of
VB2 to its edges, so VB2 outside the window reads below 0. The rows hold at every corner and IREF, so the
datasheet gives IREF as 400 nA +-10%.

.. table:: Bias bench, extracted, IREF at 360, 400 and 440 nA, signoff in CI at commit f8a6e83

   +---------+-----------------------+-----------------------+------------------------------+
   | Corner  | VB1                   | VB2                   | Margin in the guarded window |
   +=========+=======================+=======================+==============================+
   | tt      | 0.591, 0.596, 0.602 V | 1.232, 1.243, 1.253 V | 278, 289, 299 mV             |
   +---------+-----------------------+-----------------------+------------------------------+
   | ss_cold | 0.653, 0.657, 0.662 V | 1.369, 1.378, 1.387 V | 157, 148, 140 mV             |
   +---------+-----------------------+-----------------------+------------------------------+
   | ff_hot  | 0.514, 0.521, 0.528 V | 1.056, 1.070, 1.082 V | 139, 153, 166 mV             |
   +---------+-----------------------+-----------------------+------------------------------+

At 400 nA ngspice puts VB2 2 mV below the sizing at tt, 11 mV below at ss_cold and 9 mV above at ff_hot.

With IREF at 0 the reference units carry no current, VB1 sits at VSS and VB2 is left to the leakage of the mirror
and the generator. In one-off runs with the generator of commit fb615fa (8/10 over 1/10 um), not kept in the
repository, VB2 sat at 0.31, 0.56 and 0.01 V at tt, ss_cold and ff_hot, and the MSB segment carried 3.1 pA at tt,
3.5 pA at ss_cold and 0.79 nA of junction and off-switch leakage at ff_hot. Every operating point converged, and
no node left the rails.

Latch
-----

.. table:: Ports of dac8_latch

   +-------+-----------+------------------------------------------------------------------------+
   | Port  | Direction | Description                                                            |
   +=======+===========+========================================================================+
   | D     | input     | the segment's line from the decoder, taken while CLK is high           |
   +-------+-----------+------------------------------------------------------------------------+
   | CLK   | input     | transparent while high, holding while low                              |
   +-------+-----------+------------------------------------------------------------------------+
   | Q, QN | output    | switch drive, Q high and QN low once D is high, each crossing near VSS |
   +-------+-----------+------------------------------------------------------------------------+
   | VDDD  | supply    | the PMOS's sources and nwell, and the top rail                         |
   +-------+-----------+------------------------------------------------------------------------+
   | VSS   | supply    | the NMOS's sources and bodies, and the bottom rail                     |
   +-------+-----------+------------------------------------------------------------------------+

Two input inverters, X2 and X1b, give D inverted and D again, and while CLK is high the NMOS pass devices Ma1 and
Ma2 write them into a bistable of two long keepers, X3a and X3b, at the nodes S and R. The outputs are two NOR
gates, Q of S and QN and QN of R and Q. An output therefore rises only after the other has fallen to the NOR's
threshold, and the NOR pulls down faster than it pulls up, so Q and QN cross near VSS in both directions.

With PMOS switches, the instant at which both switches are off pulls node 3 and node 2 down and gives the worst
glitch. The crossing must therefore lie at or below VpSW of (3.8), the gate level at which a switch at the lowest
output just conducts, which moves a long way with the corner. Output inverters with a strong NMOS and a weak PMOS,
as the thesis sets its crossing, crossed at 0.94 V at tt and 1.24 V at ss_cold in a one-off schematic run, because
the falling output waits for the bistable's slower side. The NOR outputs set the crossing instead.

The sizing step 3.2 gives the input inverters and the 1 um keepers a PMOS as strong as the NMOS by (3.7). Ma1 and
Ma2 come from the two write cases of Figure 3.8. An NMOS pass can't lift a node past VDD - \|Vtp\| at ff_hot, so
both cases write low, and the step takes the larger of the two widths. With keepers as short as the inverters no
pass device could write at ff_hot, which is why the keepers are longer. The NOR's devices are the smallest whose
crossing, in a ramp model, lies at half of VpSW or below at every corner and at both ends of VDDD.

.. table:: Devices of dac8_latch, sizing at commit f8a6e83

   +-------------------------------+---------------+---------------+
   | Devices                       | NMOS W/L (um) | PMOS W/L (um) |
   +===============================+===============+===============+
   | input inverters X2 and X1b    | 0.42/0.35     | 1.055/0.35    |
   +-------------------------------+---------------+---------------+
   | keepers X3a and X3b           | 0.42/1        | 0.915/1       |
   +-------------------------------+---------------+---------------+
   | pass devices Ma1 and Ma2      | 0.42/0.35     |               |
   +-------------------------------+---------------+---------------+
   | NORs X4a and X4b, two of each | 0.42/0.35     | 0.42/0.35     |
   +-------------------------------+---------------+---------------+

The latch is one row of the kit's standard cells, 25 sites and 11.5 by 2.72 um, with its VSS and VDDD rails drawn
like the kit's so that it abuts them in the logic row. The one row fits only the smallest devices that the sizing
gives today, so the tiler refuses a wider pass device or NOR NMOS, or a much wider inverter PMOS, rather than draw
it. A spec that asks for one needs a layout of two rows.

The latch bench drives one ``dac8_switch`` from the latch, with the MSB segment's 16 units and the block's own
bias behind it and OUTP at its full-scale level. Each rising CLK edge turns the segment to OUTP and back. A second
slice at the same bias, with both outputs at the lowest output level and both gates on one swept source, gives
VpSW as the highest gate level at which it still passes 99% of its current. VDDD is held inside its band, so at
ss_cold both runs are at 1.62 V.

.. table:: Latch bench, extracted latch and switch, crossing when the segment turns on and off, signoff in CI at
   commit f8a6e83

   +-----------------+-------------+----------------+---------------+-------------------+-----------------+
   | Corner, VDDD    | Crossing    | VpSW, measured | VpSW of (3.8) | Sizing's crossing | CLK to crossing |
   +=================+=============+================+===============+===================+=================+
   | tt, 1.80 V      | 49, 61 mV   | 502 mV         | 605 mV        | 58 mV             | 1.12, 1.13 ns   |
   +-----------------+-------------+----------------+---------------+-------------------+-----------------+
   | tt, 1.62 V      | 34, 45 mV   | 502 mV         | 605 mV        | 47 mV             | 1.46, 1.46 ns   |
   +-----------------+-------------+----------------+---------------+-------------------+-----------------+
   | ss_cold, 1.62 V | 14, 22 mV   | 189 mV         | 306 mV        | 33 mV             | 1.68, 1.76 ns   |
   +-----------------+-------------+----------------+---------------+-------------------+-----------------+
   | ff_hot, 1.98 V  | 124, 139 mV | 873 mV         | 988 mV        | 78 mV             | 0.89, 0.90 ns   |
   +-----------------+-------------+----------------+---------------+-------------------+-----------------+
   | ff_hot, 1.62 V  | 82, 94 mV   | 873 mV         | 988 mV        | 62 mV             | 1.29, 1.30 ns   |
   +-----------------+-------------+----------------+---------------+-------------------+-----------------+

Q and QN settle within 0.001% of their rails in every run. The sizing's ramp model lies within a factor of 2.3 of
the extracted crossing, below it at ff_hot and above it at ss_cold. The measured VpSW lies 100 to 117 mV below
(3.8), because it includes the on switch's own drop and the 1% shortfall, and half of VpSW still lies below it at
every corner.

Logic row and decoder
---------------------

.. table:: Ports of dac8_logic

   +----------------------------+-----------+----------------------------------------------------------------+
   | Port                       | Direction | Description                                                    |
   +============================+===========+================================================================+
   | D0 to D7                   | input     | the code, on VDDD, which may change only while CLK is low      |
   +----------------------------+-----------+----------------------------------------------------------------+
   | CLK                        | input     | latches transparent while high                                 |
   +----------------------------+-----------+----------------------------------------------------------------+
   | QT1 to QT15, QNT1 to QNT15 | output    | switch drive of the unary segments, Q high and QN low when the |
   |                            |           | segment steers to OUTP                                         |
   +----------------------------+-----------+----------------------------------------------------------------+
   | QB0 to QB3, QNB0 to QNB3   | output    | switch drive of the binary segments                            |
   +----------------------------+-----------+----------------------------------------------------------------+
   | VDDD, VSS                  | supply    | logic supply and ground                                        |
   +----------------------------+-----------+----------------------------------------------------------------+

The logic row holds the decoder and the 19 latches on VDDD. The decoder is one list of sky130_fd_sc_hd cells with
their pin connections in ``beacon_weights/netlist/logic.py``, from which the netlister writes the SPICE subcircuit
and ``beacon_weights.views.verilog`` the gate-level Verilog. The 4 MSBs are predecoded into h1 to h3 from D7 and
D6 and l1 to l3 from D5 and D4, with or2 gates for h1 and l1, buffers for h2 and l2 and and2 gates for h3 and l3.
Unary line k = 4i + j is

::

    T[k] = h[i+1] | (h[i] & l[j])


which is one a21o. Each binary bit passes through an a21o wired as a buffer, so every latch sees the same gate
delay. A conb tie cell gives h0 = l0 = 1 and h4 = 0, so that no gate input sits on a rail. Every kit cell is
placed by reference from the kit's library, and none is copied into the repository.

``views/dac8_sky130.v`` is the behavioural model, which ``make views`` rewrites from the spec and signoff's
rebuilt check holds equal to the built one. It gives the thermometer lines and binary bits after the latches and
the output current as a real number in uA. Its latch delay is a parameter of 1 ns, of the order of the latch
bench's CLK to crossing delay.

Unit array
----------

``dac8_array`` holds the grid of 8 rows of 32 unit sites, a ring of dummy units around it, a closed p-tap guard
ring around the dummy ring and, under the rings, one line for each segment. ``beacon_weights/array.py`` gives
the role of every site, and the netlister and the tiler both read it.

.. figure:: dac8_sky130_order.png

   The chosen placement of the grid, written by ``make order``. Each site carries its segment, and U1 turns on
   first.

Switching order
~~~~~~~~~~~~~~~

``beacon_weights.order`` places the segments. Each unary segment takes a pair of whole columns, mirrored about the
grid's vertical centre line, so it holds four units in each quadrant at mirrored positions, and linear gradients
in x, in y and along the diagonal cancel inside it. The binary segments and the spare fill the two centre columns
in common centroid. The smallest sit nearest the centre, because a segment of one or two units cannot take all
four images of a site, and B0 and the spare sit side by side. A local search of 2,000 pairwise swaps with a fixed
seed then chooses which column pair turns on as U1, U2 and onward, for the least INL under a radial quadratic
gradient. The search runs on every build in about 50 ms and gives the pairs 2/29, 10/21, 13/18, 0/31, 8/23, 6/25,
14/17, 3/28, 5/26, 12/19, 11/20, 1/30, 7/24, 9/22 and 4/27 for U1 to U15.

The command compares that placement with a row-by-row one, in which U1 takes the first 16 sites in reading order
and the binary segments and the spare the last 16. Each gradient moves a unit's current by 1% at the site
farthest from the grid's centre, with the sites at the drawn pitch of 2.79 by 11.23 um. The random case draws 400
arrays of independent unit errors at the sizing's sigma with a fixed seed, the same draws for both placements.

.. table:: Largest INL and DNL in LSB, ``python -m beacon_weights.order specs/dac8_sky130.py`` at commit b4214e0

   +-----------------------------+------------+----------------+------------+----------------+
   | Errors                      | Chosen INL | Row-by-row INL | Chosen DNL | Row-by-row DNL |
   +=============================+============+================+============+================+
   | linear in x, 1%             | 0.000      | 0.082          | 0.000      | 0.155          |
   +-----------------------------+------------+----------------+------------+----------------+
   | linear in y, 1%             | 0.003      | 0.726          | 0.004      | 0.310          |
   +-----------------------------+------------+----------------+------------+----------------+
   | linear along the diagonal,  | 0.001      | 0.391          | 0.002      | 0.233          |
   | 1%                          |            |                |            |                |
   +-----------------------------+------------+----------------+------------+----------------+
   | radial quadratic, 1%        | 0.042      | 0.131          | 0.083      | 0.065          |
   +-----------------------------+------------+----------------+------------+----------------+
   | random, sigma 2.93%, mean   | 0.407      | 0.406          | 0.297      | 0.294          |
   +-----------------------------+------------+----------------+------------+----------------+
   | random, sigma 2.93%, 95th   | 0.642      | 0.636          | 0.427      | 0.444          |
   | percentile                  |            |                |            |                |
   +-----------------------------+------------+----------------+------------+----------------+

The chosen placement has a third of the row-by-row INL under the radial gradient and almost none under the linear
ones. Its DNL under the radial gradient is higher than row-by-row's, because the search minimises INL alone.
Random mismatch gives the same figures to within the draws for any placement.

Rings
~~~~~

The ring holds 84 units. The four reference units sit in its side columns at the grid's two middle rows, two on
each side, so their centroid is the grid's. The dummies and the spare that share an array row also share its VB1
rail, so they are netlisted with the gate on VB1 and drain and source on VSS, and each has a metal 2 strap from
its drain down to the VSS rail. In the top and bottom ring rows every terminal is on VSS, and each drain strap
also ties its row's VB1 rail to VSS. A metal 2 line in each side column joins the VB1 rails of the eight array
rows and carries the VB1 pin. We ran ``signoff sim signoff/dac8_sky130.toml dc mc --schematic --samples 40`` on
the netlists of commit c5af1f5 and again with only the ring netlisted this way. The dc bench gave the same DNL, INL
and full scale at every corner to all six printed digits, and no mc sample moved by more than 0.003 LSB.

The guard ring is a p-tap ring 0.6 um wide, 0.3 um outside the dummy ring, with licons, li and metal 1 over it.
Its left and right sides carry metal 1 straps 2.8 um wide, below the 3 um from which the kit's wide-metal
spacings apply, and every row's VSS rail runs into both. The VSS pins sit on the straps at the array's middle
height, where the current leaves the array as its centroid does.

Segment lines
~~~~~~~~~~~~~

Because each unary column belongs to one segment, the drop-line pitch of design review L2 does not arise. Each
unary column has one metal 3 column line over its units' drain stubs, with a via2 on each stub. Each of the two
centre columns carries four column lines at the metal 3 pitch of 0.63 um, fed from the stubs by metal 2 jogs.
Every column line runs from its segment's highest unit in that column down over the ring and the guard ring to its
segment's metal 2 line in the channel below. The 19 channel lines are 0.28 um wide at a pitch of 0.42 um and cross
the whole width of the array, so the core can take each line down to its slice anywhere. The line with the longest
span runs on top, so its column lines stay short. The tiler checks the column lines, the jogs, the channel lines,
the VB1 joins beside the drain straps and the strap width against the kit's spacing rules before it draws, and
refuses a plan that breaks one.

The array with its rings and channel measures 101.06 by 123.24 um, 12,454 um2, in signoff in CI at commit
b4214e0. The segment lines load node 2 of
their slices with the wiring capacitance below, the sum of every extracted capacitance that touches the line.

.. table:: Wiring capacitance of the segment lines, ``signoff extract signoff/dac8_sky130.toml dac8_array`` at
   commit b4214e0

   +------------------------+--------------+------------------------------------------------------------+
   | Lines                  | Capacitance  | Note                                                       |
   +========================+==============+============================================================+
   | U1 to U15 but U4       | 53.5 to      | two column lines and a channel line each                   |
   |                        | 54.6 fF      |                                                            |
   +------------------------+--------------+------------------------------------------------------------+
   | U4                     | 47.3 fF      | columns 0 and 31, the top channel line, with one neighbour |
   +------------------------+--------------+------------------------------------------------------------+
   | B0, B1, B2, B3         | 29.0, 51.5,  | the centre columns' lines run at the metal 3 pitch beside  |
   |                        | 63.7, 62.2   | each other                                                 |
   |                        | fF           |                                                            |
   +------------------------+--------------+------------------------------------------------------------+

IR drop
~~~~~~~

The units' sources draw 25.5 uA from the VSS rails at every code, because the current is steered. The tiler solves
the rails and straps as a resistor network from the drawn widths and metal 1's sheet resistance of 0.125 Ohm per
square: each row's rail from cell centre to cell centre, its ends across the gap into the straps, and the straps
from row to row, with the pins at the middle height. The guard ring's top and bottom sides carry no current because
the currents are symmetric about the vertical centre line, so they are left out. The worst difference of source
voltage between two units, as ``make build`` printed it at commit b4214e0, is 22.3 uV, between the centre of the
bottom row and the end of a middle row, against the budget of 0.1 mV, which the tiler refuses to exceed. Of that, a
row rail alone gives 120 r I_LSB = 14.4 uV between its centre and its outermost unit, where r is the rail's 1.20 Ohm
from one cell to the next, and ``tests/test_tiler.py`` holds the network to that figure with ideal straps.

Rule script
~~~~~~~~~~~

``make check-rules`` runs ``beacon_weights/layout/rules.py``, our own KLayout Python, on the built GDS. GR.1 finds
the tap drawn in the array's own cell, requires it to form one closed loop around every unit, to lie in p implant
and touch no n implant or nwell, and to connect through the metal stack to a VSS label. DR.1 requires one unit at
every site of the grid and the ring, at the unit's pitch and orientation. LU.2 measures the largest distance from
any n-diffusion of the array to a p-tap, exactly for rectangles, against the kit's 15 um. On the built array it
reports a closed ring of 4 tap shapes on VSS, 340 of 340 sites, and 1.332 um at worst, in CI at commit b4214e0.

Analog core
-----------

``dac8_core`` joins the drawn array, a row of the 19 switch slices under its channel and the bias at the row's
end. It measures 110.2 by 132.3 um, 14,582 um2, and signoff extracts 1,580 fF of wiring capacitance from it, in
CI at commit b6108e3.

.. figure:: dac8_sky130_core.png

   The floorplan of the drawn core, written by ``make floorplan``.

The slices are mirrored, so that N2 faces the channel and Q and QN face the drive channel below, and they sit
from left to right in the order of the channel lines from the top one. Each channel line drops on metal 3 in a gap
between two column lines, where no column line of a lower channel line runs, and steps across on metal 2 in one
row of jogs to its slice's N2. The core checks that the jogs keep the metal 2 spacing. OUTP and OUTN leave every
slice on a via stack to two metal 4 lines along the row, which end in the core's pins at its left edge. Q and QN
of every slice run down on metal 2 to the core's bottom edge, where they carry their pins in the order of the
slices.

The bias is mirrored like the slices, so that its VDDA rail continues the row's across a gap of 2 um, and it sits
beside the channel, 1.5 um right of the channel lines' end and below the guard ring. Its top sets how low the row
sits. VB1 runs from the array's right VB1 join down on metal 2 past the ring row, then on metal 3 across the
channel to the bias, and carries the IREF pin. VB2 runs from the bias on metal 3 to the end of the row's VB2 rail.
The row's VSS rail joins the array's left strap, and the bias's VSS rail its right strap.

.. table:: Ports of dac8_core

   +--------------------------+-----------+-------------------------------------------------------------+
   | Port                     | Layer     | Place                                                       |
   +==========================+===========+=============================================================+
   | IREF                     | metal 3   | on VB1, right of the array                                  |
   +--------------------------+-----------+-------------------------------------------------------------+
   | QT1 to QNB3, 38 in all   | metal 2   | bottom edge, two a slice in the order of the slices         |
   +--------------------------+-----------+-------------------------------------------------------------+
   | OUTP, OUTN               | metal 4   | left edge, at the slice row                                 |
   +--------------------------+-----------+-------------------------------------------------------------+
   | VDDA                     | metal 1   | the slice row's bottom rail                                 |
   +--------------------------+-----------+-------------------------------------------------------------+
   | VSS                      | metal 1   | the slice row's top rail, and the array's straps            |
   +--------------------------+-----------+-------------------------------------------------------------+

Extraction
~~~~~~~~~~

Signoff extracts ``dac8_core`` with ``parasitics = "c"``, and the mc and mc_skew benches run on that netlist. The
netlist holds the 680 dummy gates of the array's units as floating nets, which made every operating point slow under
the Sparse solver: one mc sample at ss_cold ran past 600 s without finishing. The mc deck therefore uses KLU and a
shunt of 1 TOhm from every node to ground, which moves OUTN - OUTP by about 1 uV. In one-off ngspice runs of
signoff's deck of commit b6108e3, a sample at ss_cold then took 9.1 s of one core. With wire resistance,
``parasitics = "rc"``, the same sample took 41.1 s, four times the 10 s that the plan's budget allows, so the core
is also drawn a second time as ``dac8_core_rc``, which signoff extracts with wire resistance for the dc_core bench
alone.

The dc_core bench holds ``dac8_core_rc`` beside ``dac8_core``, each with its own loads and IREF, and drives both
cores' switch gates from one code with the mc bench's transient. It prints the wired core's DNL, INL and full scale,
and the largest difference between the two cores' INL, which is the share of the wire resistance. The post script
sets beside it the INL that the tiler's source voltages give through the units' gm/ID of 17.6 /V from step 3.1.4.

.. table:: The extracted core, .ci/run on a clean clone of commit b6108e3 on two cores

   +-------------------------------------+----------------------+----------------------+----------------------+
   | Figure                              | tt                   | ss_cold              | ff_hot               |
   +=====================================+======================+======================+======================+
   | mc samples that hold, of 40         | 40                   | 40                   | 40                   |
   +-------------------------------------+----------------------+----------------------+----------------------+
   | mc worst DNL and INL                | 0.341 and 0.451 LSB  | 0.390 and 0.522 LSB  | 0.288 and 0.365 LSB  |
   +-------------------------------------+----------------------+----------------------+----------------------+
   | mc static SFDR, lowest              | 59.6 dB              | 58.4 dB              | 61.3 dB              |
   +-------------------------------------+----------------------+----------------------+----------------------+
   | dc_core DNL and INL                 | 0.048 and 0.044 LSB  | 0.051 and 0.047 LSB  | 0.050 and 0.046 LSB  |
   +-------------------------------------+----------------------+----------------------+----------------------+
   | dc_core full scale                  | 25.28 uA             | 25.23 uA             | 25.31 uA             |
   +-------------------------------------+----------------------+----------------------+----------------------+
   | wiring's share of the INL           | 0.0016 LSB           | 0.0019 LSB           | 0.0022 LSB           |
   +-------------------------------------+----------------------+----------------------+----------------------+
   | share from the tiler's IR drop      | 0.0020 LSB           | 0.0020 LSB           | 0.0020 LSB           |
   +-------------------------------------+----------------------+----------------------+----------------------+

The mc_skew bench, with the gates 0.36 V below VDDA at ff_hot, holds 40 of 40 on the extracted core with worst
DNL and INL of 0.286 and 0.373 LSB. The extracted netlist lists its devices in another order than the schematic,
so the kit's mismatch draws fall on other devices and the samples differ from the schematic's. The wiring's share
lies within 0.79 to 1.07 times the tiler's figure, so the computed IR drop describes the rails that the extraction
sees. The dc_core DNL, INL and full scale lie within 0.001 LSB and 0.1% of the dc bench on the schematic of the
whole block.

Block netlists
--------------

The block joins the analog core on VDDA and the logic row on VDDD at the 38 switch-gate nets. The core holds the
unit array, one ``dac8_switch`` a segment and ``dac8_bias``, and IREF enters at the drain of the four reference
units, which is VB1. The netlister writes ``dac8_array``, ``dac8_core`` and ``dac8_sky130``, each unit a repeated
instance. Signoff lists the logic row and the top block without a layout, so it only notes their layouts and
holds their rows to the schematic.

Benches
-------

``make benches`` writes plain ngspice decks under ``build/sky130/benches/``, and signoff supplies models,
temperature, seed and cells. Loads, IREF and the code sources are ideal elements of the bench. Each bench's post
script is a module of ``beacon_weights.benches`` with the command line of ``beacon_weights.results``. One LSB is
1 mV on outputs near 1.4 to 2 V, so ngspice's default reltol of 1e-3 would accept a whole LSB of error. Every
bench therefore runs with reltol = 1e-6 and vntol = 1e-9, the ``[spice]`` options of ``signoff/dac8_sky130.toml``.

dc and mc benches
~~~~~~~~~~~~~~~~~

The dc bench holds CLK high, so the latches are transparent, and sweeps a code source over all 256 codes with
``.dc``, D0 to D7 following it through behavioural sources. It then solves the 30 codes on both sides of the 15
unary carries again by ``op``, and its post script fails when a re-solved code differs from the sweep by more than
0.05 LSB or when OUTN - OUTP does not rise from code 0 to full scale. DNL and INL are taken on OUTN - OUTP against
its end points. The dc_skew bench is the same at ff_hot with VDDD 0.36 V below VDDA.

.. table:: dc bench on the schematic of the whole block, .ci/run on a clean clone of commit b4214e0 on two cores

   +--------------------------------+-----------+-----------+------------+
   | Corner                         | DNL       | INL       | Full scale |
   +================================+===========+===========+============+
   | tt                             | 0.048 LSB | 0.045 LSB | 25.30 uA   |
   +--------------------------------+-----------+-----------+------------+
   | ss_cold                        | 0.051 LSB | 0.047 LSB | 25.25 uA   |
   +--------------------------------+-----------+-----------+------------+
   | ff_hot                         | 0.049 LSB | 0.046 LSB | 25.32 uA   |
   +--------------------------------+-----------+-----------+------------+
   | ff_hot, VDDD 0.36 V below VDDA | 0.050 LSB | 0.063 LSB | 25.29 uA   |
   +--------------------------------+-----------+-----------+------------+

The mc bench runs the analog core alone, its 38 switch gates driven from the code at VSS or VDDD by behavioural
sources, so that the logic, which only delivers rail levels, stays out of the 120 samples. It sweeps the code in a
transient in which the code rises by one each second, with steps of at most 0.49 s, so that each code starts from
the last one's solution. A nodeset puts VB2 at the sizing's level and each segment line at 0.40 V, from which
every operating point converges without gmin stepping. From 0.45 V the first operating point still fell back to
gmin stepping on 15 of 20 seeds at ss_cold. The deck then solves the dc bench's 30 carry codes again by ``op``,
and the post script fails a sample whose re-solve differs from the sweep by more than 0.05 LSB, or whose sweep
does not finish. linear_ok is 1 when a sample keeps DNL at 0.5 LSB and INL at 1 LSB, and the static SFDR is that
of a full-scale sine of 4,096 codes at bin 401 through the sample's curve. In a one-off run of one sample at
ff_hot alone, parsing took about 1.6 s, the transient of 528 points 3.6 s and the 30 re-solves 2.3 s, 6.9 s in
all.

The sweep is a transient because signoff runs ngspice in its HSPICE mode, where every point of a ``.dc`` is a cold
start from the kit's default voltages. In one-off decks of the core at ss_cold a cold start threw VB2 up to 3.87 V
on its way, and about half of the cold starts fell back to gmin stepping, since the switches there sit only about
0.2 V above their threshold. Over 8 samples a corner the transient's curves lie within 0.00025 LSB of the ``.dc``
sweep's.

.. table:: mc bench on the schematic of the analog core, 40 samples a corner, .ci/run on a clean clone of commit
   b4214e0 on two cores

   +---------------------------------+-------------------+-----------+-----------+--------------------------------+
   | Corner                          | Samples that hold | Worst DNL | Worst INL | Static SFDR, lowest to highest |
   +=================================+===================+===========+===========+================================+
   | tt                              | 40 of 40          | 0.473 LSB | 0.528 LSB | 57.2 to 67.6 dB                |
   +---------------------------------+-------------------+-----------+-----------+--------------------------------+
   | ss_cold                         | 39 of 40          | 0.544 LSB | 0.609 LSB | 55.9 to 67.6 dB                |
   +---------------------------------+-------------------+-----------+-----------+--------------------------------+
   | ff_hot                          | 40 of 40          | 0.399 LSB | 0.433 LSB | 59.0 to 67.6 dB                |
   +---------------------------------+-------------------+-----------+-----------+--------------------------------+
   | ff_hot, gates 0.36 V below VDDA | 40 of 40          | 0.403 LSB | 0.468 LSB | 58.8 to 67.5 dB                |
   +---------------------------------+-------------------+-----------+-----------+--------------------------------+

The largest re-solve gap in that run is 0.00024 LSB at ss_cold and below 0.00001 LSB elsewhere. The kit gives
each instance its own mismatch in the order of the netlist, so the switching order decides which draws fall in
which segment. With the order of the Unit array section, one sample at ss_cold misses the DNL limit, where the
earlier placement of commit a2a946b held 40 of 40 at every corner with worst DNL and INL of 0.426 and 0.489 LSB.

The dc bench keeps its ``.dc`` sweep, whose points and re-solves are all cold starts, and at ss_cold it still
falls back to gmin stepping. The mc bench's transient gave the dc bench the same figures, but in ``.ci/run`` at
commit cc30b36, with VDDD 0.36 V below VDDA at ff_hot, it stopped on a time step of 1.4 ps at code 223.5, where
the logic row switched on an input that jumped at once. The mc bench's nodeset made the ``.dc`` sweep slower, and
in one run it still fell back to gmin stepping at 114 codes at tt.

``make mc SAMPLES=400 SEED=7`` runs 400 samples a corner through ``signoff sim``. Its one run, on the schematic of
commit a36313d, took 54 minutes and 356 CPU minutes on 8 cores shared with other simulations. It still used a
``.dc`` sweep, which fell back to gmin stepping 49,571 times in the 400 samples at ss_cold, against 138 at tt and
447 at ff_hot, and so took five times as long a sample there. We have not rerun it with the transient sweep.

.. table:: make mc SAMPLES=400 SEED=7 on the schematic of the analog core, commit a36313d

   +---------+------------+---------------------+---------------------+--------------+--------+
   | Corner  | Samples    | Worst DNL, highest  | Worst INL, highest  | Static SFDR, | Time a |
   |         | that hold  | and sigma           | and sigma           | lowest       | sample |
   +=========+============+=====================+=====================+==============+========+
   | tt      | 400 of 400 | 0.445 and 0.056 LSB | 0.479 and 0.072 LSB | 56.7 dB      | 6.6 s  |
   +---------+------------+---------------------+---------------------+--------------+--------+
   | ss_cold | 399 of 400 | 0.510 and 0.064 LSB | 0.555 and 0.084 LSB | 55.4 dB      | 44.2 s |
   +---------+------------+---------------------+---------------------+--------------+--------+
   | ff_hot  | 400 of 400 | 0.375 and 0.048 LSB | 0.388 and 0.059 LSB | 58.4 dB      | 8.2 s  |
   +---------+------------+---------------------+---------------------+--------------+--------+

``make compare`` sets these samples beside the sizing's expressions. The unit sigma is four times the spread of
the unary segments' currents over their mean, pooled over the samples, and the sigmas of INL and DNL are taken at
mid-scale.

.. table:: mc samples against (2.21), (2.22) and the behavioural Monte Carlo, make compare on make mc at commit
   a36313d

   +---------+------------+----------------------+----------------------+----------------------+
   | Corner  | Unit sigma | INL sigma, simulated | DNL sigma, simulated | Yield, simulated and |
   |         |            | and (2.21)           | and (2.22)           | behavioural          |
   +=========+============+======================+======================+======================+
   | tt      | 1.76%      | 0.143 and 0.141 LSB  | 0.098 and 0.098 LSB  | 100% and 100%        |
   +---------+------------+----------------------+----------------------+----------------------+
   | ss_cold | 2.04%      | 0.165 and 0.163 LSB  | 0.113 and 0.114 LSB  | 99.75% and 100%      |
   +---------+------------+----------------------+----------------------+----------------------+
   | ff_hot  | 1.45%      | 0.117 and 0.115 LSB  | 0.080 and 0.080 LSB  | 100% and 100%        |
   +---------+------------+----------------------+----------------------+----------------------+

The expressions hold to 2%. The sizing designs for the ngspice library's sigma, which lies above that of the
combined library that signoff loads, so the design keeps its margin.

Dynamic benches
~~~~~~~~~~~~~~~

The step, fft, glitch and noise benches run the whole block on its schematic, with 10 kOhm and 1 pF on each output
and IREF from a source of its own. CLK starts high, so the operating point sets every latch on the first code.
Each later code reaches D halfway through CLK's low phase, and the output follows at the next rising edge. Source
times are printed to 12 significant digits, so that every 0.1 ns edge keeps its width to the end of the longest
record, and each deck saves only the vectors that its post script reads.

.. table:: Dynamic benches

   +------------+--------------------------------------+--------------------------+------------------------+
   | Bench      | Stimulus                             | Longest time step        | Prints                 |
   +============+======================================+==========================+========================+
   | step       | code 0 to 255 and back, then the     | output pole / 5, 2.0 ns  | settle_rise_ns,        |
   |            | static level of codes 0 and 255      |                          | settle_fall_ns,        |
   |            |                                      |                          | settling_model_ratio   |
   +------------+--------------------------------------+--------------------------+------------------------+
   | fft        | 128 updates of a full-scale sine at  | one sample's share of an | sfdr_db, idd_ua        |
   |            | bin 27, led by its last code         | update, 125 ns, with KLU |                        |
   |            |                                      | and chgtol 1 pC          |                        |
   +------------+--------------------------------------+--------------------------+------------------------+
   | glitch     | code 127 to 128 and back, then the   | output pole / 20, 0.5 ns | glitch_area_pvs,       |
   |            | static level of both codes           |                          | feedthrough_residue_mv |
   +------------+--------------------------------------+--------------------------+------------------------+
   | noise      | ``.noise`` at code 128 with CLK high | none                     | q_to_thermal           |
   +------------+--------------------------------------+--------------------------+------------------------+
   | noise_unit | ``.noise`` of one unit at VB1        | none                     | unit_noise_pa          |
   +------------+--------------------------------------+--------------------------+------------------------+

A step settles when OUTN - OUTP enters half an LSB of its final value for the last time in its update. The final
value is the code's static level, which the deck solves by ``op`` after the transient, so a tail slower than the
update fails the post script. The model ratio divides the slower step by the sizing's three-pole time for the
corner. The fft post script samples OUTN - OUTP at the middle of each eighth of an update and searches spurs from
the first bin to Fs/2 only, because the hold images above Fs/2 sit 0.3 to 11 dB below the tone. It fails when the
bins beside the tone lie less than 40 dB below it, as in a record that is not coherent. Bin 27 is the first odd
bin above Fs/5, where an ideal staircase reads 58.2 dB. The supply current is the average from VDDA, VDDD and
IREF's source over the record. The glitch area is that of OUTN - OUTP's departure from a single-pole step between
the two codes' static levels, and the residue is its peak, each the larger of the two edges. The noise ratio is
(2.35) over the simulated density of OUTN - OUTP at Fs/2. At mid-scale the noise of the reference units and the
bias, which every unit shares through VB1, cancels between OUTP and OUTN. Toward codes 0 and 255 it does not, and
below the VB1 node's pole the ratio then fails its limit of 10.

.. table:: Dynamic benches on the schematic of the whole block, .ci/run on a clean clone of commit a2a946b on two
   cores

   +---------+------------------+-------+----------+----------+-------------------+-------+
   | Corner  | Settling, rise   | Model | SFDR     | Supply   | Glitch area and   | Noise |
   |         | and fall         | ratio |          | current  | residue           | ratio |
   +=========+==================+=======+==========+==========+===================+=======+
   | tt      | 66.8 and 66.8 ns | 1.014 | 57.99 dB | 26.37 uA | 37.7 pVs, 3.42 mV | 373   |
   +---------+------------------+-------+----------+----------+-------------------+-------+
   | ss_cold | 67.6 and 67.7 ns | 1.026 | 57.98 dB | 26.23 uA | 33.4 pVs, 2.95 mV | 446   |
   +---------+------------------+-------+----------+----------+-------------------+-------+
   | ff_hot  | 66.6 and 66.6 ns | 1.010 | 57.98 dB | 26.54 uA | 44.6 pVs, 4.06 mV | 323   |
   +---------+------------------+-------+----------+----------+-------------------+-------+

Every locked row of these benches holds on the schematic with margin. Settling takes a sixth of its limit, SFDR
lies 10 dB above, the supply current 5.5 uA below, and the noise ratio is 32 times its limit. In ``signoff sim``
on the step bench of commit 02533b9 the static levels differ from the mean over the last eighth of each update by
at most 0.00014 LSB, so no slow tail hides in the step. The glitch is a differential overshoot of about 1.7 mV
2 ns after the edge, decaying with the output pole, while the outputs dip together by about 5 mV at 1 ns as the
unary slice and the four binary slices cross over.

.. table:: Second figures, make compare on the glitch runs of signoff sim at commit 02533b9 for the glitch rows
   and on the runs of commit 9e72816 for the others

   +---------------------------------------------------------+----------+-----------------+----------+
   | Figure                                                  | tt       | ss_cold         | ff_hot   |
   +=========================================================+==========+=================+==========+
   | SFDR, dc bench's static curve at the fft bench's codes, | 57.99 dB | 57.98 dB        | 57.99 dB |
   | held 8 points an update                                 |          |                 |          |
   +---------------------------------------------------------+----------+-----------------+----------+
   | Supply current, dc bench's currents at the record's     | 26.30 uA | 26.20 uA        | 26.39 uA |
   | codes plus C V f                                        |          |                 |          |
   +---------------------------------------------------------+----------+-----------------+----------+
   | VDDD alone, fft bench over dc bench plus C V f          | 1.18     | 1.10            | 1.32     |
   +---------------------------------------------------------+----------+-----------------+----------+
   | Glitch area, rerun at a quarter of the time step over   |          | 0.992 and 0.993 |          |
   | the bench, signed, rising and falling carry             |          |                 |          |
   +---------------------------------------------------------+----------+-----------------+----------+
   | Glitch area over the feedthrough model without dummies, | 0.24     | 0.33            | 0.20     |
   | 5 slices                                                |          |                 |          |
   +---------------------------------------------------------+----------+-----------------+----------+
   | Noise density, block over 255 lone units and the loads  | 0.991    | 0.994           | 0.984    |
   +---------------------------------------------------------+----------+-----------------+----------+
   | Noise density, block over (2.36)                        | 2.16     | 1.98            | 2.20     |
   +---------------------------------------------------------+----------+-----------------+----------+

The fft bench's SFDR equals that of its codes through the static curve, so at this rate the latches, the glitch
and the settling cost nothing and quantisation sets the figure. C V f counts 26.5 fF of gate capacitance a slice
move, with 8.3 moves an update on this record, and leaves out the kit cells and the latch's crowbar current, which
is why VDDD draws 10 to 32% more.

The glitch's rerun is at ss_cold, where the two carries differ most (33.4 and 24.3 pVs), and integrates the signed
departure in closed form. A swapped edge would read 0.73 or 1.37, an area off by a factor of 2 would read 2 or
0.5, and a reversed sense would read minus 1. An error that both runs share, in the deck writer or the output
pole, goes unseen. The feedthrough model is only a bound, since it gives each moving slice the full step with no
dummy.

At mid-scale and Fs/2 the noise of the block is that of 255 lone units and the two loads to within 1.6%. (2.36)
gives half that density, because the unit's drain noise in the kit's model, 0.240 pA/rtHz at tt in the runs of
commit 9e72816, is 2.9 times (8/3) kT gm. The sizing's ratio of quantisation over thermal noise is therefore 2.2
times too high, and the row still holds.

fft time step
~~~~~~~~~~~~~

The fft bench's time step and tolerances come from accuracy. On a record of 16 updates, the output sampled as the
post script samples it must lie within 0.05 LSB of a run at a 1 ns longest step with ngspice's default bounds, at
each corner. One LSB of OUTN - OUTP is 1.984 mV. Each run keeps signoff's reltol and vntol unless the table says
otherwise.

.. table:: Settings tried on 16 updates at tt, one-off runs of the fft deck writer of commit 09974e9, one ngspice
   run a core on a machine shared with other runs

   +--------------+--------------------------------------+-------+-------------------+------------------+
   | Longest step | Options                              | CPU   | Newton iterations | Worst difference |
   +==============+======================================+=======+===================+==================+
   | 10 ns        | none                                 | 149 s | 43,300            | 0.008 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 10 ns        | trtol 70                             | 94 s  | 23,200            | 0.028 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 10 ns        | KLU                                  | 125 s | 43,100            | 0.008 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 10 ns        | bypass                               | 136 s | 43,300            | 0.008 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 10 ns        | KLU, reltol 1e-5                     | 79 s  | 22,600            | 0.028 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 10 ns        | KLU, reltol 1e-4                     | 57 s  | 13,200            | 0.081 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 10 ns        | KLU, gear                            | 214 s | 56,300            | 0.019 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 10 ns        | KLU, trtol 20                        | 112 s | 31,800            | 0.015 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 20 ns        | KLU                                  | 144 s | 41,000            | 0.004 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 50 ns        | KLU                                  | 141 s | 40,100            | 0.008 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 50 ns        | KLU, trtol 100                       | 53 s  | 17,900            | 0.018 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 50 ns        | KLU, trtol 250                       | 37 s  | 13,800            | 0.051 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 50 ns        | KLU, chgtol 0.1 pC                   | 56 s  | 21,800            | 0.008 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 50 ns        | KLU, chgtol 1 pC                     | 44 s  | 11,700            | 0.024 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 50 ns        | KLU, chgtol 3 pC                     | 29 s  | 8,800             | 0.055 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 50 ns        | KLU, chgtol 10 pC                    | 27 s  | 7,100             | 0.085 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 125 ns       | KLU, chgtol 1 pC, the chosen setting | 44 s  | 11,200            | 0.024 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+
   | 125 ns       | KLU, chgtol 2 pC                     | 30 s  | 9,200             | 0.039 LSB        |
   +--------------+--------------------------------------+-------+-------------------+------------------+

In the same study the chosen setting moved the sampled output by at most 0.024, 0.034 and 0.029 LSB at tt, ss_cold
and ff_hot, all at the first sample after a CLK edge, while chgtol 2 pC reached 0.047 LSB at ss_cold, too close to
the bound. Under signoff's reltol the default chgtol of 10 fC holds the step near 10 ps while the logic switches
at every code edge. trtol acts like chgtol, since the step follows their product. KLU cut the matrix time from
30.8 to 17.1 s at the same iteration count, and slower code edges, 1 ns in place of 0.1 ns, saved no iterations.

A record still takes about 3,000 to 4,000 Newton iterations an update, 4.2 a time point, on the block's 5,145
equations, and no option that we tried lowered that within the accuracy bound. The bench therefore misses its
target of 240 s of one core a corner, as the CI figures show.

Own checks
----------

The own checks are product code with short tests. Each limit has a case just past it, each worst is taken from
unequal values in both orders, and a missing or garbled input must fail. ``make test`` runs them after pytest.
They read the corners and rows of the signoff files through ``beacon_weights.limits`` and run ngspice through
``beacon_weights.checks.spice``.

Model check
~~~~~~~~~~~

``make check-models`` runs decks of ``beacon_weights.benches.settling`` on the schematic netlists at every corner,
and each ratio of ngspice over the sizing's model must lie within 0.5 to 2. The full-scale step switches all 19
slices and the lone MSB slice 16 units, each timed from the gate edge to within 0.5 LSB of the final value. The
feedthrough case toggles the MSB slice with its current flowing and its dummy gates held still, beside a reference
that steers the same current through ideal switches, and takes the largest difference of OUTN - OUTP after the
edge. Without the current, node 3 would float 0.23 V above VDDA and forward-bias the switch's junction.

The settling model takes the switch's on-resistance from the EKV fit at each corner and puts every slice's switch
and dummy capacitance on the outputs. The feedthrough model gives each output its switch's drain-side overlap
charge over the whole gate swing and half of its channel charge at the corner's overdrive.

.. table:: make check-models in CI on a clean clone of commit c5af1f5, ngspice and model with their ratio

   +------------------------+---------------------------+---------------------------+---------------------------+
   | Figure                 | tt                        | ss_cold                   | ff_hot                    |
   +========================+===========================+===========================+===========================+
   | settling, full scale   | 66.60 and 65.90 ns, 1.011 | 66.68 and 65.99 ns, 1.011 | 66.72 and 65.94 ns, 1.012 |
   +------------------------+---------------------------+---------------------------+---------------------------+
   | settling, MSB slice    | 62.55 and 62.75 ns, 0.997 | 62.55 and 62.73 ns, 0.997 | 62.55 and 62.79 ns, 0.996 |
   +------------------------+---------------------------+---------------------------+---------------------------+
   | feedthrough, one slice | 3.48 and 3.09 mV, 1.127   | 2.38 and 2.05 mV, 1.164   | 4.66 and 4.43 mV, 1.052   |
   +------------------------+---------------------------+---------------------------+---------------------------+

The full-scale model runs about 1% fast because it leaves out the channel's depletion capacitance to the nwell,
which the kit table does not carry.

Window check
~~~~~~~~~~~~

``make check-window`` proves the VB2 window on the schematic netlists with decks of
``beacon_weights.benches.vb2_sweep``. At each corner one deck holds 40 copies of the MSB segment, each with its
own reference units and ``dac8_bias``, so the kit gives every instance its own mismatch, and OUTP sits at its
full-scale level. The cascode gates are swept together on 2 mV steps. A copy's lower edge is the lowest VB2 at
which its segment keeps the segment_rout row and a current within 0.5% of the line that it follows inside the
window, and its upper edge is where the cascode stops doing so, capped where its own generator's output bends out
of saturation. Each edge comes from the copy's own curves, because the random gain error between the 16 units and
their reference moves any absolute edge.

A copy is flagged when an edge moves inward by more than three of the sizing's sigmas, or when its own VB2 lies
outside its own window. The check fails above 2 flagged copies of 40, or when the simulated sigma of an edge lies
outside 0.5 to 2 times the sizing's. A run without mismatch must hold the segment rows with VB2 at both guarded
edges. ``make check-window CORNERS=ss_cold`` runs the named corners alone, each with its own seed.

.. table:: make check-window, stage of make test in CI on a clean clone of commit c5af1f5

   +---------+----------+----------------+----------+---------------+-------------+-------------+
   | Corner  | Lower    | Lower sigma,   | Cap, no  | Cap sigma,    | Segment at  | Segment at  |
   |         | edge, no | simulated over | mismatch | simulated     | the guarded | the guarded |
   |         | mismatch | the sizing's   |          | over the      | lower edge  | upper edge  |
   |         |          |                |          | sizing's      |             |             |
   +=========+==========+================+==========+===============+=============+=============+
   | tt      | 0.894 V  | 12.65 /        | 1.703 V  | 0.52 /        | 1.559 uA,   | 1.618 uA,   |
   |         |          | 13.16 mV, 0.96 |          | 0.67 mV, 0.78 | 667 MOhm    | 1416 MOhm   |
   +---------+----------+----------------+----------+---------------+-------------+-------------+
   | ss_cold | 0.963 V  | 15.36 /        | 1.531 V  | 0.53 /        | 1.542 uA,   | 1.596 uA,   |
   |         |          | 13.16 mV, 1.17 |          | 0.78 mV, 0.68 | 431 MOhm    | 915 MOhm    |
   +---------+----------+----------------+----------+---------------+-------------+-------------+
   | ff_hot  | 0.841 V  | 11.00 /        | 1.873 V  | 0.47 /        | 1.574 uA,   | 1.632 uA,   |
   |         |          | 13.17 mV, 0.84 |          | 0.63 mV, 0.74 | 686 MOhm    | 1379 MOhm   |
   +---------+----------+----------------+----------+---------------+-------------+-------------+

No copy is flagged at any corner in that run. The sizing's lower edges without mismatch, 0.926, 0.966 and 0.889 V,
lie 32, 3 and 48 mV above the segment's own, and its caps of 1.700, 1.528 and 1.869 V lie within 4 mV of the
generators'. The generators' own VB2 spreads with a sigma of 8.8, 7.5 and 9.5 mV over the copies, below the
sizing's sigmas in the window table.

Decoder and levels checks
~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-decoder`` runs the gate-level decoder with the kit's functional cell models against the behavioural
model in Icarus over all 256 codes, with CLK high. It fails unless the thermometer lines are nested and rise by
one at the start of each segment and every line, bit and current equals the model's, and it fails on a missing
tool, netlist or model, on a simulation that stops early or on an unreadable line. On the clean design Icarus took
0.2 s in CI at commit c5af1f5.

``make check-levels`` runs the logic row's schematic with the kit's cell netlists at every corner, with decks of
``beacon_weights.benches.logic_levels``, CLK high and one operating point a code. Every Q and QN must lie within
3% of VDDD of its rail, on the side that the decoder's description gives. Signoff can't run this bench until the
logic row has a layout to extract.

.. table:: make check-levels in CI on a clean clone of commit c5af1f5, two cores

   +---------+--------------------------------+---------------------------+---------+
   | Corner  | Largest distance from the rail | Outputs on the wrong side | ngspice |
   +=========+================================+===========================+=========+
   | tt      | 3.7e-7% of VDDD                | 0                         | 125 s   |
   +---------+--------------------------------+---------------------------+---------+
   | ss_cold | 2.6e-7% of VDDD                | 0                         | 120 s   |
   +---------+--------------------------------+---------------------------+---------+
   | ff_hot  | 1.5e-4% of VDDD                | 0                         | 104 s   |
   +---------+--------------------------------+---------------------------+---------+

Sign-off
--------

``signoff run signoff/dac8_sky130.toml`` checks and extracts the four drawn cells, runs the benches at the
corners, checks the locked file and the rebuilt behavioural model, and plants the faults. Only a last line of
SIGNOFF PASS signs the design off. SIGNOFF OPEN means that everything that failed is on the pending list. In CI at
commit c5af1f5 it ended in SIGNOFF OPEN, with drc, lvs, pex, lock, rebuilt, goals and faults passing.

.. table:: The drawn cells, signoff in CI at commit c5af1f5

   +------------------------------+-----------------+----------------+------------------+------------------+
   | Figure                       | dac8_unit       | dac8_switch    | dac8_bias        | dac8_latch       |
   +==============================+=================+================+==================+==================+
   | bounding box                 | 2.79 x 11.23 um | 4.89 x 4.60 um | 10.73 x 16.89 um | 11.50 x 3.20 um, |
   |                              |                 |                |                  | rails included   |
   +------------------------------+-----------------+----------------+------------------+------------------+
   | area                         | 31.33 um2       | 22.49 um2      | 181.18 um2       | 36.80 um2        |
   +------------------------------+-----------------+----------------+------------------+------------------+
   | extracted wiring capacitance | 3.01 fF         | 5.47 fF        | 17.71 fF         | 11.64 fF         |
   +------------------------------+-----------------+----------------+------------------+------------------+

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch under ``tests/faults/`` that signoff applies to a copy of the project, and the named check
must catch it.

.. table:: Planted faults of signoff/dac8_sky130.toml

   +------------------------+-------------------------------------------+------------------------------------+
   | Fault                  | Change                                    | Caught by                          |
   +========================+===========================================+====================================+
   | cascode_short_l        | the cascode drawn 0.1 um shorter, in the  | lvs                                |
   |                        | layout only                               |                                    |
   +------------------------+-------------------------------------------+------------------------------------+
   | vb2_window_no_mismatch | the dVB2 terms dropped from the equation  | ``make check-window                |
   |                        | core, so the window carries no guard      | CORNERS=ss_cold``, "flagged, lower |
   |                        |                                           | edge moved"                        |
   +------------------------+-------------------------------------------+------------------------------------+
   | thermometer_swap       | the lines of T[7] and T[8] swapped in the | ``make check-decoder``, "not       |
   |                        | decoder's description                     | monotonic"                         |
   +------------------------+-------------------------------------------+------------------------------------+
   | msb_unit_widened       | every unit of U15 10% wide in the array's | spec:dnl_nominal                   |
   |                        | description                               |                                    |
   +------------------------+-------------------------------------------+------------------------------------+

In CI at commit f8a6e83 LVS refused ``cascode_short_l`` ("XMcas is nfet_01v8 W=0.5 L=0.5 in the schematic and
W=0.5 L=0.4 in the layout"), and the decoder check reported the swapped lines as not monotonic at codes 112 to
127. In CI at commit 470dd9e the dc bench found ``msb_unit_widened`` with a DNL of 1.79 to 1.98 LSB over the three
corners. ``vb2_window_no_mismatch`` flags 23 of 40 samples at every corner, so its command checks ss_cold alone.

CI
~~

``.ci/run`` checks that the tools are on the PATH, runs ``make test``, which prints the time of each stage, and
prints the pending list. CI must end within an hour on two cores. We ran it on clean clones of commit b6108e3 with
an empty HOME on a machine of 8 cores, once held to two cores with ``taskset -c 0,1``, under which signoff also
uses two, and once on all eight, each with the machine to itself. Both runs ended in SIGNOFF OPEN with every open
row on the pending list.

.. table:: CI stages, .ci/run on clean clones of commit b6108e3

   +--------------------------------+-----------------------------------+----------------------------------+
   | Stage                          | 2 cores                           | 8 cores                          |
   +================================+===================================+==================================+
   | install and Python environment | 34 s                              | 23 s                             |
   +--------------------------------+-----------------------------------+----------------------------------+
   | build                          | 5 s                               | 4 s                              |
   +--------------------------------+-----------------------------------+----------------------------------+
   | pytest                         | 63 s                              | 63 s                             |
   +--------------------------------+-----------------------------------+----------------------------------+
   | make check-models              | 41 s                              | 27 s                             |
   +--------------------------------+-----------------------------------+----------------------------------+
   | make check-window              | 120 s                             | 81 s                             |
   +--------------------------------+-----------------------------------+----------------------------------+
   | make check-decoder             | 0 s                               | 0 s                              |
   +--------------------------------+-----------------------------------+----------------------------------+
   | make check-levels              | 135 s                             | 109 s                            |
   +--------------------------------+-----------------------------------+----------------------------------+
   | make check-rules               | 1 s                               | 1 s                              |
   +--------------------------------+-----------------------------------+----------------------------------+
   | signoff                        | 2,480 s, of which 1,969 s spec    | 1,074 s, of which 578 s spec and |
   |                                | and 510 s faults                  | 495 s faults                     |
   +--------------------------------+-----------------------------------+----------------------------------+
   | total                          | 48.0 min                          | 23.0 min                         |
   +--------------------------------+-----------------------------------+----------------------------------+

The drawn core added about 8 minutes on two cores against commit b4214e0: its mc samples on the extracted netlist
take about 11 s against 7.5 s on the schematic, the dc_core bench runs the core with wire resistance at three
corners, and signoff extracts two more cells.
The spec stage's runs by bench were last timed at commit a2a946b, in the table below.

.. table:: The spec stage's runs by bench, two-core run at commit a2a946b, wall time of each run

   +-------------------------------------------+------+----------------------------------+
   | Bench                                     | Runs | Time                             |
   +===========================================+======+==================================+
   | mc                                        | 120  | 913 s                            |
   +-------------------------------------------+------+----------------------------------+
   | fft                                       | 3    | 781 s                            |
   +-------------------------------------------+------+----------------------------------+
   | dc                                        | 3    | 464 s, of which 258 s at ss_cold |
   +-------------------------------------------+------+----------------------------------+
   | mc_skew                                   | 40   | 332 s                            |
   +-------------------------------------------+------+----------------------------------+
   | glitch                                    | 3    | 297 s                            |
   +-------------------------------------------+------+----------------------------------+
   | latch                                     | 6    | 217 s                            |
   +-------------------------------------------+------+----------------------------------+
   | step                                      | 3    | 142 s                            |
   +-------------------------------------------+------+----------------------------------+
   | dc_skew, bias, noise, noise_unit, segment | 19   | 108 s                            |
   +-------------------------------------------+------+----------------------------------+

On two cores the spec stage's runs added up to 3,255 s. The fft bench took 260, 269 and 252 s of one core at tt,
ss_cold and ff_hot, and an mc sample 7.4, 7.0 and 8.4 s on average, 8.3 s with the skew and 12.5 s at the longest.
On eight cores, all busy, each run was slower, with 297, 336 and 268 s for the fft bench and 7.5 to 9.0 s on
average and 14.5 s at the longest for an mc sample. In the faults stage on two cores, ``vb2_window_no_mismatch``
ran its check clean and patched in 52 and 40 s, and ``msb_unit_widened`` took 7 minutes for its dc bench at the
three corners, most of it at ss_cold. Each fault copies the project with its build, the Python environment
included, but a copy takes about a second.

Open points
~~~~~~~~~~~

The fft bench misses its time target of one core a corner, as the fft time step section explains. The dc bench's
``.dc`` sweep still falls back to gmin stepping at ss_cold, which makes that corner its longest run and most of
the ``msb_unit_widened`` fault's time. ``make mc`` has run its 400 samples only with the ``.dc`` sweep, slowly at
ss_cold, and has not been rerun with the transient sweep. The settling model still takes node 2 from the
sizing's estimate, not from the extracted segment lines, and the ``msb_unit_widened`` fault widens U15 in the
netlist only, since the tiler draws every site at the unit's own width. Everything else that is open, including
the rows of the whole block on its layout, is listed in ``signoff/pending``.
