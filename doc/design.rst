Design of the 8-bit DAC on SKY130
=================================

The proof block is a segmented current-steering DAC with 4 unary and 4 binary bits, 100 nA per LSB and
1 MS/s, driving two 10 kOhm loads of 1 pF each, on sky130A at 1.8 V +-10%. Each of its 255 units is one NMOS
current source, and each of its 19 segments has an analog slice with an NMOS cascode, a PMOS switch pair in
triode and two half-area PMOS dummies against clock feedthrough. This document covers the three cells that
exist so far, the unit (``dac8_unit``), the slice (``dac8_switch``) and the bias (``dac8_bias``), and the MSB
segment that joins them. The array, the logic row and the top block are listed in ``signoff/pending``.

Sizing
------

``beacon-weights size specs/dac8_sky130.py`` runs the steps of the thesis's design strategy (Section 3.1)
in its order, one function a step, and then sizes the bias. The figures below are from that command at commit
15ac2b1, with the committed kit table. The whole command takes about 3 s, most of it in the bias step's grid.

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Section
     - Step
     - Result
   * - 3.1.1
     - segmentation
     - 4 unary and 4 binary bits are fixed by the spec. Half of the 1 LSB INL limit, by (2.21), allows a unit
       sigma of 6.26%, and the DNL limit by (2.22) allows more, so INL binds.
   * - 3.1.2
     - unit area
     - W = 1.5 um, L = 10 um. The guard S = 2.13 makes 36 of 40 samples pass with 99% confidence. The unit
       sigma is 2.93%, the worse of the two model libraries at its worst corner. A behavioural Monte Carlo
       of the array (4,000 samples, seed 7) passes 97.7% of arrays against the 96.7% needed.
   * - 3.1.3
     - load resistance
     - R_L is fixed. The output pole settles a full-scale step to 0.5 LSB in 62 ns of the 1,000 ns period.
   * - 3.1.4
     - LSB current
     - I_LSB is fixed. Quantisation noise is 712 times the thermal noise at 125 C, against the 10 of (3.2).
   * - 3.1.5
     - output resistance
     - R_LSB of at least 0.65 GOhm holds (3.4) to 0.5 LSB. At that resistance the end-point INL of OUTN - OUTP
       over all codes is 1.9e-4 LSB, and (2.18) gives an SFDR of 120.2 dB.
   * - 3.1.6
     - current source
     - VB1 = 0.596 V at tt, inversion coefficient 0.83.
   * - 3.1.7
     - switch
     - Switches 0.84/0.5 um and dummies 0.42/0.5 um, the shortest length whose off leakage at 125 C, with VDDD
       0.36 V below VDDA, costs no more than 0.25 LSB for 19 slices (0.146 LSB).
   * - 3.1.7
     - cascode and VB2
     - Cascode 0.5/0.5 um. VB2 = 1.170 V, in the window of 0.919 to 1.420 V at 1.62 V with mismatch at the
       guard S. The upper edge is the highest VB2 that the bias generator can make.
   * -
     - bias
     - One VB1 copy, a PMOS mirror of 4/1 um and a generator of 4/10 um over 2/10 um, chosen from 6,912
       candidates. The generator's VB2 clears its window by 113 mV at its worst corner, and the branch draws
       200 nA from VDDA. The section on the bias gives the figures.

The sizing then asserts its invariants. The output resistance and the off leakage together cost 0.165 LSB of
the 0.5 LSB share. It also evaluates the settling and feedthrough models at each corner of the locked limits
file, for ``make check-models`` to compare with ngspice.

The first reading of (2.17) kept a V_DD G_LSB X current, which is a gain error, and asked 4.40 GOhm of the
LSB source. The segment_rout row keeps the 275 MOhm that came from that reading. The square-law form of
(3.1) asks 158 um2 for the unit, because the unit sits in moderate inversion, where 2/(VGS - Vt) overstates
gm/ID. The sizing uses the kit table's measured sigma(ID)/ID x sqrt(WL) instead.

The guards on the VB2 window combine the terms of (2.28) and (2.33) as a root-sum-square of their one-sigma
magnitudes, times S. The cascode's own threshold term, 13.2 mV at its own size and current in the kit table,
dominates both.

.. list-table::
   :header-rows: 1

   * - Guard
     - Value
   * - lower, every term at +S sigma with its sign, as first read
     - 19.0 mV at commit bcd1d2c, from the Pelgrom constant, and 26.5 mV with the kit table's sigma at the cascode's size
   * - lower, root-sum-square
     - 28.0 mV
   * - upper, root-sum-square
     - 32.2 mV

Model check
-----------

``make check-models`` runs the schematic netlists in ngspice at every corner and compares three figures with
the sizing's models. The full-scale step switches all 19 slices, and the lone MSB slice switches 16 units,
each timed from the gate edge to within 0.5 LSB of the final value of OUTN - OUTP. The feedthrough case
toggles the MSB slice with its current flowing and its dummy gates held still, beside a reference that steers
the same current through ideal bench switches, and takes the largest difference of OUTN - OUTP after the edge.
Each ratio must lie within 0.5 to 2.

The settling model takes the switch's on-resistance from the EKV fit at each corner and puts every slice's
switch and dummy capacitance on the outputs. The feedthrough model gives each output its switch's drain-side
overlap charge over the whole gate swing and half of that switch's channel charge at the corner's overdrive.
The figures below are from ``make check-models`` at commit d200ceb, which took 25 s for its nine runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - ngspice
     - Model
     - Ratio
   * - settling, full scale
     - tt
     - 66.60 ns
     - 65.90 ns
     - 1.011
   * - settling, full scale
     - ss_cold
     - 66.68 ns
     - 65.91 ns
     - 1.012
   * - settling, full scale
     - ff_hot
     - 66.72 ns
     - 65.96 ns
     - 1.011
   * - settling, MSB slice
     - tt
     - 62.55 ns
     - 62.75 ns
     - 0.997
   * - settling, MSB slice
     - ss_cold
     - 62.55 ns
     - 62.71 ns
     - 0.997
   * - settling, MSB slice
     - ff_hot
     - 62.55 ns
     - 62.82 ns
     - 0.996
   * - feedthrough, one slice
     - tt
     - 3.48 mV
     - 3.09 mV
     - 1.127
   * - feedthrough, one slice
     - ss_cold
     - 2.38 mV
     - 2.05 mV
     - 1.164
   * - feedthrough, one slice
     - ff_hot
     - 4.66 mV
     - 4.42 mV
     - 1.054

The first feedthrough estimate, 0.10 mV of overlap at the nominal supply and 0.52 mV of channel charge at the
cold corner's overdrive for one switch, was about 2.8 times below ngspice even counted on both outputs. The
full-scale model runs about 1% fast because it leaves out the channel's depletion capacitance to the nwell,
which the kit table does not carry.

Kit table
---------

``make kit-table KIT=sky130A`` characterises the kit's transistors in ngspice with both model libraries and
writes ``beacon_weights/kits/sky130a_table.py``. It tabulates the Early voltage at every length and the unit
mismatch at unit lengths from 2 to 20 um, on a grid of currents from 1 nA to 10 uA at 1, 2 and 5 a decade,
and the sizing interpolates in log current. A device of another width is read at the tabulated width's current
of the same density. The mismatch of the cascode, switch and bias sizes at their own bias is tabulated as the
spread of VGS at a fixed current and of ID at a fixed gate, at all three corners. The off current of the
switch covers lengths from 0.15 to 2 um. Points that a device can't be biased at are listed in the table's
meta and left out. The run that wrote the table of commit 635e16a took 8.5 minutes, with 12.4 GB at the peak
over all ngspice processes, and two runs wrote the same table byte for byte.

The table of commit 15ac2b1 adds three sections for the VB2 window at every corner. ``ekv_corners`` holds the
whole EKV fit at ss and ff, so that the sizing no longer carries the typical slope factor and specific current
to the other corners. ``drain_corners`` holds drain sweeps of every nfet length at each current of the grid,
with the Early voltage from 0.05 to 0.30 V in 10 mV steps and from 0.4 to 1.0 V in 0.1 V steps.
``knee_corners`` holds the same sweeps of the pfet at W 1 um. Each sweep also gives its knee, the highest
drain-source voltage at which the current falls short of its saturation trend by the rule of
``beacon_weights/knee.py``, which the window check applies to its own curves. That rule finds no knee where a
large overdrive leaves the triode region too gentle a curve, which happens only at 1 uA and above, and those
points are listed as left out. The run at commit 15ac2b1 took 443 s, and every section that the table held
before came out unchanged.

Other specs
-----------

``make sweep`` sizes the 36 specs of ``tests/cases/spec_sweep.py`` in 31 s at commit 15ac2b1, most of it in the bias step's grid. They cover 6 to 10 bits with
unary bits from none to all, I_LSB from 5 nA to 1 uA, both supply limits, update rates from 100 kS/s to
20 MS/s, yield targets up to 0.99999, and the 6-bit trim design. Each spec is sized with its invariants
asserted, or refused by the step and the inequality that fails, with the figure. ``tests/test_sweep.py`` holds
every case to its expected outcome. 28 are sized and 8 are refused, as before the bias step, which refuses none.

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Case
     - Step
     - Reason
   * - 1.2 V supply
     - 3.1.7
     - The window is closed. The switch does not conduct at the lowest output (VSG 0.83 V against |Vt| 1.04 V
       at ss), so the upper edge falls far below the lower edge of 0.919 V.
   * - 10 bits at 100 nA and 10 kOhm
     - 3.1.7
     - The same, with a full-scale drop of 1.02 V.
   * - 10 bits at 20 and 50 nA
     - 3.1.7
     - The cascode of a 32 or 64 unit segment can't reach the g'm that keeps the node-2 pole five times above
       the output pole (15.1 against 25.2 uS, and 18.6 against 21.7 uS).
   * - 5 nA with 200 kOhm at 1 MS/s
     - 3.1.3
     - The output pole needs 1,247 ns to settle against the 1,000 ns period.
   * - 20 MS/s
     - 3.1.3
     - 62 ns against 50 ns.
   * - supply tolerance of 15%
     - kit
     - 2.07 V exceeds the 1.98 V of the 1.8 V core devices.
   * - 0.5 nA
     - 3.1.2
     - Below the kit table's 1 nA.

The trim design (3 + 3 bits, 20 nA, 50 kOhm loads, 100 kS/s) sizes to a unit of 1.5/16 um, a cascode of
0.5/0.5 um and switches of 0.84/1 um, where the leakage at the supply skew sets the length.

Bias
----

IREF, 400 nA from outside the block, flows into four diode-connected units, which will sit in the array's
dummy ring and which stay ``dac8_unit`` instances, so VB1 is the gate of the units themselves. ``dac8_bias``
copies VB1 with one more unit of the same size, whose drain sinks 100 nA from a PMOS mirror on VDDA. The
mirror's output feeds the VB2 generator, two diode-connected NMOS in series. The bottom one sets the node MID
between them, and the top one, whose source sits on MID and whose body is at VSS like the cascode's, stands for
the cascode. VB2 is then a gate-source voltage at the cascode's body bias plus the bottom diode's VGS. It moves
the same way as the window's lower edge, VGS of the cascode plus VDSAT of the sources, over process and
temperature, but about twice as far, because it holds two thresholds. A stack whose bottom device takes its
gate from VB2, which follows the lower edge more closely, can't rise above about 0.83 V at 200 nA. The block has no
state with zero current, because IREF is forced from outside.

.. list-table:: Devices of dac8_bias
   :header-rows: 1

   * - Device
     - Model
     - W/L (um)
     - Instances
     - Current
   * - VB1 copy
     - nfet_01v8
     - 1.5/10
     - 1
     - 100 nA
   * - mirror diode and output
     - pfet_01v8
     - 4/1
     - 1 each
     - 100 nA each
   * - generator, top
     - nfet_01v8
     - 4/10
     - 1
     - 100 nA
   * - generator, bottom
     - nfet_01v8
     - 2/10
     - 1
     - 100 nA

The sizing step ``bias`` runs after the cascode. It searches two copy counts, six mirror sizes and 24 sizes for
each generator device, whose lengths are those at which the kit table holds both an EKV fit and the mismatch at
size. At every corner of the limits file it computes the MSB segment's window with that corner's own EKV fits,
drain sweeps and temperature, and each edge is moved in by S times the root-sum-square of its terms.

The thesis puts the lower edge at VGS of the cascode plus VDSAT of the units. That level gave the segment too
little current and output resistance at ss_cold, so the step puts the edge where the segment still delivers.
For each tabulated drain-source voltage of the units it takes the segment's output resistance from the
corner's Early voltages of the units and the cascode and the cascode's gm, and VB2 from the cascode's
gate-source voltage with its source there. The lower edge is the lowest VB2 at which that output resistance
keeps the ``segment_rout`` row of ``signoff/dac8_sky130.toml``, or the units' knee, whichever lies higher. A
spec without a signoff file takes the segment's share of the minimum of (3.4) instead. The output resistance
binds at every corner, and the thesis's form stays in ``sizing.json`` beside it.

The upper edge comes from (2.25) and is capped at the highest VB2 that the mirror lets the generator make,
which is the supply less the knee of the mirror's output. The cap binds at every corner. The generator's VB2
must clear both edges by S times its own sigma, and the copy must keep its knee under the mirror's diode. Of
the candidates that hold, the step takes the one with the largest clearance at its worst corner, and a spec
that none holds is refused with the inequality and the shortfall.

The generator's sigma adds the top diode's VGS mismatch at its own size, the bottom one's lifted by the top
one's body effect, and the spread of its current times its slope in ln I. That spread comes from the copies
against the four reference units and from the mirror pair, 9.9% in all, and the mirror pair dominates it. The
cap's sigma is the slope of the mirror's knee in ln I, from the kit table's knees, times the spread of the
output's current density, which the copy's current and the pair's threshold offset move and the pair's
current-factor offset does not. A one-off run of the mirror pair alone at tt, not kept in the repository, moved
its knee by 0.11 mV for each millivolt of gate offset, which is 2.4 times the slope of the EKV form.
``sizing.json`` carries every corner's figures under ``bias.corners`` for the window check.

.. list-table:: VB2 window by corner, from the sizing at commit 15ac2b1
   :header-rows: 1

   * - Corner
     - VB1
     - Generator's VB2
     - Guarded window
     - Sigma of VB2
     - Sigma of the lower edge, cascode's upper edge, cap
   * - tt
     - 0.596 V
     - 1.244 V
     - 0.954 to 1.699 V
     - 11.5 mV
     - 13.2, 15.1, 0.67 mV
   * - ss_cold
     - 0.657 V
     - 1.389 V
     - 0.994 to 1.526 V
     - 9.8 mV
     - 13.2, 15.1, 0.78 mV
   * - ff_hot
     - 0.520 V
     - 1.060 V
     - 0.917 to 1.868 V
     - 14.2 mV
     - 13.2, 15.1, 0.63 mV

The bias bench feeds the four reference units from an ideal IREF of the bench and ``dac8_bias`` from VDDA, on
the extracted netlists, at IREF of 360, 400 and 440 nA. Its three rows hold at every corner and IREF, so the
datasheet gives IREF as 400 nA +-10%. The
margin row's post script reads the corner's guarded window from ``sizing.json`` and prints the nearer distance
of VB2 to its edges.

.. list-table:: Bias bench, extracted, at IREF of 360, 400 and 440 nA, from signoff in CI at commit 15ac2b1
   :header-rows: 1

   * - Corner
     - VB1
     - VB2
     - Margin in the guarded window
   * - tt
     - 0.591, 0.596, 0.602 V
     - 1.232, 1.243, 1.253 V
     - 278, 289, 299 mV
   * - ss_cold
     - 0.653, 0.657, 0.662 V
     - 1.369, 1.378, 1.387 V
     - 157, 148, 140 mV
   * - ff_hot
     - 0.514, 0.521, 0.528 V
     - 1.056, 1.070, 1.082 V
     - 139, 153, 166 mV

At 400 nA ngspice puts VB2 2 mV below the sizing at tt, 11 mV below at ss_cold and 9 mV above at ff_hot.

With IREF at 0, in one-off runs of the bias and segment benches with the generator of commit fb615fa (8/10
over 1/10), which are not kept in the repository, the
reference units carry no current and VB1 sits at VSS. VB2 is left to the leakage of the
mirror and of the generator, at 0.31, 0.56 and 0.01 V at tt, ss_cold and ff_hot. The MSB segment then carries
3.1 pA at tt and 3.5 pA at ss_cold, and 0.79 nA of junction and off-switch leakage at ff_hot, against its
1.6 uA. Every operating point converges, and no node leaves the rails.

Window check
------------

``make check-window`` proves the VB2 window on the schematic netlists. At each corner one deck holds 40 copies
of the MSB segment, each with its own four reference units and its own ``dac8_bias``, so the kit gives every
instance its own mismatch. The cascode gates of all copies are swept together on 2 mV steps, and each copy's
generator is measured on its own. A copy's lower edge is the lowest VB2 at which its segment keeps 275 MOhm and a
current within 0.5% of the line that its current follows inside the window. Its upper edge is the highest VB2
at which the cascode keeps the same, capped where its own generator's output current bends out of saturation.
A copy is flagged when an edge moves inward by more than three of the sizing's sigmas for that edge, or when
its own VB2 lies outside its own window. The check fails above 2 flagged copies of 40, or when the simulated
sigma of an edge lies outside 0.5 to 2 times the sizing's. A run without mismatch must also hold the segment
rows with VB2 at both guarded edges of the sizing's window.

The check is a stage of ``make test``. The figures below are from that stage in CI on a clean clone of
commit 15ac2b1, whose three corners took about a minute. No copy is flagged at any corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower edge, no mismatch
     - Lower sigma, simulated over the sizing's
     - Cap, no mismatch
     - Cap sigma, simulated over the sizing's
     - Segment at the guarded lower edge
     - Segment at the guarded upper edge
   * - tt
     - 0.894 V
     - 12.65 / 13.16 mV, 0.96
     - 1.703 V
     - 0.52 / 0.67 mV, 0.78
     - 1.559 uA, 667 MOhm
     - 1.618 uA, 1416 MOhm
   * - ss_cold
     - 0.963 V
     - 15.36 / 13.16 mV, 1.17
     - 1.531 V
     - 0.53 / 0.78 mV, 0.68
     - 1.542 uA, 431 MOhm
     - 1.596 uA, 915 MOhm
   * - ff_hot
     - 0.841 V
     - 11.00 / 13.17 mV, 0.84
     - 1.873 V
     - 0.47 / 0.63 mV, 0.74
     - 1.574 uA, 686 MOhm
     - 1.632 uA, 1379 MOhm

The sizing's lower edges without mismatch, 0.926, 0.966 and 0.889 V, lie 32, 3 and 48 mV above the segment's
own, and its caps of 1.700, 1.528 and 1.869 V lie within 4 mV of the generators'. Each generator's own VB2 has a
sigma of 8.8, 7.5 and 9.5 mV over its copies against the sizing's 11.5, 9.8 and 14.2 mV.

The planted fault ``vb2_window_no_mismatch`` drops the dVB2 terms from the equation core, so that the
sizing's lower and upper sigmas are zero. Signoff applies it to a copy, and ``make check-window`` then fails
with "flagged, lower edge moved" on the copies whose lower edges lie above the nominal one.

Latch
-----

Each segment's switch pair is driven by a ``dac8_latch`` on VDDD. It is transparent while CLK is high and
holds while CLK is low. Two input inverters, X2 and X1b, give D inverted and D again, and while CLK is high the
NMOS pass devices Ma1 and Ma2 write them into a bistable of two long keepers, X3a and X3b, at the nodes S and R.
The outputs are two NOR gates, Q of S and QN and QN of R and Q. An output therefore rises only after the other
has fallen to the NOR's threshold, and the NOR's NMOS pull down faster than its series PMOS pull up, so Q and
QN cross near VSS in both directions. The thesis sets the crossing of Figure 3.6 with its inverters X1a and
X1b. With PMOS switches the crossing must lie at or below VpSW of (3.8), which is about 0.3 V at ss_cold and
1.0 V at ff_hot. In a one-off schematic run, not kept in the repository, output inverters with a strong NMOS
and a weak PMOS crossed at 0.94 V at tt and 1.24 V at ss_cold, because the output that falls waits for the
bistable's slower side, so the NOR outputs took over that task.

The sizing step 3.2 runs after the cascode. The input inverters take the smallest NMOS and a PMOS as strong by
(3.7), so that tPLH = tPHL. The keepers follow the same rule at 1 um. Ma1 and Ma2 come from the two write cases
of Figure 3.8, in which the input inverter's NMOS and the pass device pull a node below Vtn against the keeper's
PMOS. An NMOS pass can't lift a node past VDD - |Vtp| at ff_hot, so both cases write low, S through X2 and R
through X1b, and the step takes the larger of the two widths. With keepers as short as the input inverters
no pass device met this at ff_hot, which is why the keepers are longer. The NOR's devices are the smallest on
a small grid whose crossing, in a ramp model from the NOR's threshold, lies at half of VpSW or below at every
corner and at both ends of VDDD.

.. list-table:: Devices of dac8_latch, from the sizing at commit f8a6e83
   :header-rows: 1

   * - Devices
     - NMOS W/L (um)
     - PMOS W/L (um)
   * - input inverters X2 and X1b
     - 0.42/0.35
     - 1.055/0.35
   * - keepers X3a and X3b
     - 0.42/1
     - 0.915/1
   * - pass devices Ma1 and Ma2
     - 0.42/0.35
     -
   * - NORs X4a and X4b, two of each
     - 0.42/0.35
     - 0.42/0.35

The latch bench drives one ``dac8_switch`` from the latch, with the MSB segment's 16 units and the block's own
bias behind it and OUTP at its full-scale level. D moves while CLK is low, and each rising CLK edge turns the
segment to OUTP and back. A second slice at the same bias, with both outputs at the lowest output level and
both gates on one swept source, gives VpSW as the highest gate level at which it still passes 99% of its
current. The bench runs at every corner with VDDD at the corner's supply and 0.36 V below VDDA, held inside
VDDD's band, so at ss_cold both runs are at 1.62 V. The figures below are from the signoff run in CI on a clean
clone of commit f8a6e83, on the extracted latch and switch.

.. list-table:: Latch bench, extracted, crossing when the segment turns on and off
   :header-rows: 1

   * - Corner, VDDD
     - Crossing
     - VpSW, measured
     - VpSW of (3.8)
     - Sizing's crossing
     - CLK to crossing
   * - tt, 1.80 V
     - 49, 61 mV
     - 502 mV
     - 605 mV
     - 58 mV
     - 1.12, 1.13 ns
   * - tt, 1.62 V
     - 34, 45 mV
     - 502 mV
     - 605 mV
     - 47 mV
     - 1.46, 1.46 ns
   * - ss_cold, 1.62 V
     - 14, 22 mV
     - 189 mV
     - 306 mV
     - 33 mV
     - 1.68, 1.76 ns
   * - ff_hot, 1.98 V
     - 124, 139 mV
     - 873 mV
     - 988 mV
     - 78 mV
     - 0.89, 0.90 ns
   * - ff_hot, 1.62 V
     - 82, 94 mV
     - 873 mV
     - 988 mV
     - 62 mV
     - 1.29, 1.30 ns

Q and QN settle within 0.001% of their rails in every run, against the 3% of the level rows, and the delay rows
allow 40 ns. The sizing's ramp model of the crossing lies within a factor of 2.3 of the extracted one, below it
at ff_hot and above it at ss_cold. The measured VpSW lies 100 to 117 mV below (3.8), because it includes the on
switch's own drop and the 1% shortfall, and the step's half of VpSW still lies below it at every corner.

Logic row
---------

The logic row ``dac8_logic`` holds the decoder and the 19 latches on VDDD. The decoder is one description in
``beacon_weights/netlist/logic.py``, a list of sky130_fd_sc_hd cells by name with their pin connections, from
which both the SPICE subcircuit and the gate-level Verilog are written. The predecoder is six cells: h1 and l1
are or2 gates, h2 and l2 buffers, and h3 and l3 and2 gates of D7 and D6 and of D5 and D4. Each unary line
T[k] = h[i+1] | (h[i] & l[j]) is one a21o, and each binary bit passes through an a21o wired as a buffer, so every
latch sees the same gate. A conb tie cell gives the constant inputs h0 = l0 = 1 and h4 = 0, so that no gate
input sits on a rail. No kit cell is copied into the repository.

.. list-table:: Ports of dac8_logic
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D0 to D7
     - input
     - the code, on VDDD, which may change only while CLK is low
   * - CLK
     - input
     - latches transparent while high
   * - QT1 to QT15, QNT1 to QNT15
     - output
     - switch drive of the unary segments, Q high and QN low when the segment steers to OUTP
   * - QB0 to QB3, QNB0 to QNB3
     - output
     - switch drive of the binary segments
   * - VDDD, VSS
     - supply
     - logic supply and ground

``views/dac8_sky130.v`` is the behavioural model, written by ``beacon_weights/views/verilog.py`` and held equal to
the rebuilt one by signoff's rebuilt check. It gives the 15 thermometer lines and the four binary bits after
latches that pass while CLK is high and hold while it is low, and the output current as a real number in uA.
Its latch delay is a parameter of 1 ns, which is of the order of the latch bench's CLK to crossing delay.

``make check-decoder`` runs the gate-level decoder with the kit's functional cell models against the model in
Icarus over all 256 codes, with CLK high. It fails unless the thermometer lines are nested and rise by one at
the start of each segment, and every line, bit and current equals the model's, and it fails on a missing tool,
netlist or model, on a simulation that stops early or on an unreadable line. The planted fault
``thermometer_swap`` swaps the lines of T[7] and T[8] in the description, and the check then reports them as not
monotonic at codes 112 to 127. On the clean design Icarus took 0.1 s in CI at commit f8a6e83.

``make check-levels`` runs the logic row's schematic with the kit's cell netlists at every corner, with CLK high
and one operating point a code, and holds every Q and QN within 3% of VDDD of its rail and on the side that the
decoder's description gives. Signoff can't run this bench yet, because the logic row has no layout to extract.

.. list-table:: make check-levels in CI on a clean clone of commit f8a6e83
   :header-rows: 1

   * - Corner
     - Largest distance from the rail
     - Outputs on the wrong side
     - ngspice
   * - tt
     - 3.7e-7% of VDDD
     - 0
     - 76 s
   * - ss_cold
     - 2.6e-7% of VDDD
     - 0
     - 98 s
   * - ff_hot
     - 1.5e-4% of VDDD
     - 0
     - 66 s

The block
---------

The block joins the analog core on VDDA and the logic row on VDDD at the 38 switch-gate nets. The core holds the
unit array, one ``dac8_switch`` a segment and ``dac8_bias``, and IREF enters at the drain of the four reference
units, which is VB1. ``beacon_weights/array.py`` is the one description of the array, which the netlister reads
now and the tiler will read when the array is drawn. The grid holds one site a code, 8 rows of 32. Each unary
segment takes four sites in each quadrant, mirrored about both centre lines, and the binary segments and the
spare sit at the inner corners of the quadrants. A ring of 84 dummy units surrounds the grid, with the four
reference units in the middle of its bottom side. Until the switching order is computed, the unary segments
take their sites in a plain scan outward from the centre, so that U1 lies nearest to it and U15 at the corners.

.. list-table:: Ports of dac8_sky130
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D0 to D7
     - input
     - offset-binary code, D7 the MSB, which may change only while CLK is low
   * - CLK
     - input
     - the output follows the code from the rising edge
   * - IREF
     - input
     - 400 nA sunk into the reference units
   * - OUTP, OUTN
     - output
     - current outputs into loads returned to VDDA, OUTN - OUTP rising with the code
   * - VDDA
     - supply
     - array, slices and bias
   * - VDDD
     - supply
     - logic row, no more than 0.36 V below VDDA
   * - VSS
     - supply
     - ground

The netlister writes ``dac8_array``, ``dac8_core`` and ``dac8_sky130`` beside the cells, each unit a repeated
instance. Signoff lists them and the logic row with no layout yet, so it only notes their layouts and holds
each of their rows to the schematic. The rows' own pending entries stay until the block is drawn.

The dc bench holds CLK high and sweeps a code source over all 256 codes with ``.dc``, with D0 to D7 following it
through behavioural sources of the bench, and then solves the 30 codes on either side of each unary carry again by
``op``. Its post script fails when a re-solved code differs from the sweep by more than 0.05 LSB, and when OUTN -
OUTP does not rise from code 0 to full scale. DNL and INL are taken on OUTN - OUTP against its end points.

Signoff runs ngspice in its HSPICE mode, where every point of a ``.dc`` is a cold start from the kit's default
voltages rather than from the last code's solution. On a one-off deck of a diode and a resistor that mode took 14
Newton iterations a point against 2. In one-off decks of the core at ss_cold, a cold start threw VB2 up to 3.87 V
on the way to its level, which drove the slices' cascode and switch nodes far from theirs, and about half of the
core's cold starts fell back to gmin stepping, since the switches there sit only about 0.2 V above their threshold.
The mc bench therefore sweeps the code in a transient from a nodeset, as its section below says. The dc bench keeps
its ``.dc`` sweep, whose points and re-solves are each a cold start and so the same computation. We tried the mc
bench's sweep on the dc bench (``signoff sim`` on commit 782770a, three runs at once). It gave the same DNL, INL
and full scale at every corner in 53, 90 and 64 s, but in .ci/run at commit cc30b36, with VDDD 0.36 V below VDDA at
ff_hot, it stopped on a time step of 1.4 ps at code 223.5, where the logic row switched on an input that jumped at
once. D inputs with 1 us edges ran for more than four minutes a corner in ``signoff sim``, and we stopped them. The
mc bench's nodeset on the dc bench's ``.dc`` sweep made it slower in ``signoff sim``, 283 s at tt against 141 s in
CI, with 93 codes still stepping. The dc bench's sweep therefore still falls back to gmin stepping, at 114 codes at
tt in one run.

.. list-table:: dc bench on the schematic of the whole block, from .ci/run on a clean clone of commit a2a946b on two cores
   :header-rows: 1

   * - Corner
     - DNL
     - INL
     - Full scale
   * - tt
     - 0.048 LSB
     - 0.045 LSB
     - 25.30 uA
   * - ss_cold
     - 0.051 LSB
     - 0.047 LSB
     - 25.25 uA
   * - ff_hot
     - 0.049 LSB
     - 0.046 LSB
     - 25.32 uA
   * - ff_hot, VDDD 0.36 V below VDDA
     - 0.050 LSB
     - 0.063 LSB
     - 25.29 uA

The rows dnl_nominal, inl_rout_share and full_scale hold there at every corner, with 0.5 LSB, 0.5 LSB and 22.95
to 28.05 uA. The skew case is the pair of rows dnl_vddd_low and inl_vddd_low, on the same limits at ff_hot. The
locked pending list takes no row of ours, so these rows can't wait there as binding rows until the block is
drawn. They stay stretch rows, and a goal on each row's schematic figure, at the row's own limit, fails signoff
when the schematic misses it.

The mc bench runs the analog core alone, with its 38 switch gates driven from the code at VSS or VDDD by
behavioural sources of the bench, so that the logic, which only delivers rail levels, stays out of the 120
samples. It sweeps the code in a transient in which the code rises by one each second, with steps of at most
0.49 s, so that each code starts from the last one's solution, and ``linearize`` takes each code's value at its
whole second. A nodeset puts VB2 at the sizing's level and each segment line at 0.40 V, from which the first
operating point and the re-solves converge without gmin stepping. From 0.45 V the first operating point still
fell back to gmin stepping on 15 of 20 seeds at ss_cold. The deck then solves the dc bench's 30 carry codes again
by ``op``, and the post script fails a sample whose re-solve differs from the sweep by more than 0.05 LSB. It
prints linear_ok, 1 when a sample keeps DNL at 0.5 LSB and INL at 1 LSB and 0 otherwise, the worst DNL and INL,
the largest re-solve gap and the static SFDR of a full-scale sine of 4,096 codes at bin 401 through the sample's
curve. A sample whose sweep does not finish fails its run.

.. list-table:: mc bench on the schematic of the analog core, 40 samples a corner, from .ci/run on a clean clone of commit a2a946b on two cores
   :header-rows: 1

   * - Corner
     - Samples that hold
     - Worst DNL
     - Worst INL
     - Static SFDR, lowest to highest
   * - tt
     - 40 of 40
     - 0.372 LSB
     - 0.427 LSB
     - 59.9 to 67.6 dB
   * - ss_cold
     - 40 of 40
     - 0.426 LSB
     - 0.489 LSB
     - 58.7 to 67.7 dB
   * - ff_hot
     - 40 of 40
     - 0.318 LSB
     - 0.354 LSB
     - 61.8 to 67.6 dB

The skew case runs the same 40 samples at ff_hot with the switch gates' high level 0.36 V below VDDA, as the
stretch row linearity_vddd_low, which a goal on its schematic figure binds as for the dc skew. All 40 hold, with
a worst DNL of 0.317 LSB and a worst INL of 0.322 LSB.

The 40 samples of each corner give the same worst DNL and INL as they did with the ``.dc`` sweep, to the
printed digits, and the largest re-solve gap is 0.00024 LSB at ss_cold and below 0.00001 LSB elsewhere. Over 8
samples a corner the new curves lie within 0.00025 LSB of the ``.dc`` curves, and the gmin-stepping notes fell
from 1,019 to none at ss_cold.

.. list-table:: CPU time of one mc sample, 8 samples a corner from signoff sim at commit 6ab24b4 and at the mc bench of commit 603bf3b, each run.sp rerun under /usr/bin/time, two at once
   :header-rows: 1

   * - Corner
     - .dc sweep, no re-solves
     - Transient sweep and 30 re-solves
   * - tt
     - 6.8 s mean, 7.3 s longest
     - 7.4 s mean, 8.7 s longest
   * - ss_cold
     - 48.0 s mean, 59.2 s longest
     - 6.7 s mean, 8.4 s longest
   * - ff_hot
     - 11.6 s mean, 14.4 s longest
     - 6.4 s mean, 7.9 s longest
   * - ff_hot, skew
     - 11.5 s mean, 12.9 s longest
     - 6.0 s mean, 6.6 s longest

A sample at ff_hot run alone took 6.9 s, of which about 1.6 s parse the netlist, 3.6 s run the transient of 528
points and 2.3 s the 30 re-solves. Inside signoff, with other simulations on the machine, a few samples took up
to 13.2 s of wall time.

``make mc SAMPLES=400 SEED=7`` runs 400 samples a corner through ``signoff sim``. We ran it once on the schematic
of commit a36313d, which took 54 minutes and 356 CPU minutes on 8 cores shared with other simulations.

.. list-table:: make mc SAMPLES=400 SEED=7 on the schematic of the analog core, commit a36313d
   :header-rows: 1

   * - Corner
     - Samples that hold
     - Worst DNL, highest and sigma
     - Worst INL, highest and sigma
     - Static SFDR, lowest
     - Time a sample
   * - tt
     - 400 of 400
     - 0.445 and 0.056 LSB
     - 0.479 and 0.072 LSB
     - 56.7 dB
     - 6.6 s
   * - ss_cold
     - 399 of 400
     - 0.510 and 0.064 LSB
     - 0.555 and 0.084 LSB
     - 55.4 dB
     - 44.2 s
   * - ff_hot
     - 400 of 400
     - 0.375 and 0.048 LSB
     - 0.388 and 0.059 LSB
     - 58.4 dB
     - 8.2 s

The sample that fails at ss_cold has a DNL of 0.510 LSB. This run took the ``.dc`` sweep, which at ss_cold fell
back to gmin stepping 49,571 times in the 400 samples, against 138 at tt and 447 at ff_hot, and so took five times
as long a sample there. We have not rerun the 400 samples with the transient sweep.

``beacon_weights/benches/compare.py`` (``make compare``) compares the samples with the sizing's expressions. The
unit sigma is four times the spread of the unary segments' currents over their mean, pooled over the samples, and
the sigmas of INL and DNL are taken at mid-scale. The table comes from the 400-sample run above.

.. list-table:: mc samples against (2.21), (2.22) and the behavioural Monte Carlo, make mc at commit a36313d
   :header-rows: 1

   * - Corner
     - Unit sigma
     - INL sigma, simulated and (2.21)
     - DNL sigma, simulated and (2.22)
     - Yield, simulated and behavioural
   * - tt
     - 1.76%
     - 0.143 and 0.141 LSB
     - 0.098 and 0.098 LSB
     - 100% and 100%
   * - ss_cold
     - 2.04%
     - 0.165 and 0.163 LSB
     - 0.113 and 0.114 LSB
     - 99.75% and 100%
   * - ff_hot
     - 1.45%
     - 0.117 and 0.115 LSB
     - 0.080 and 0.080 LSB
     - 100% and 100%

The expressions hold to 2%. The behavioural Monte Carlo passes 97.7% of arrays at the sizing's design sigma of
2.93%, so the design keeps its margin at the combined library's lower sigma.

The planted fault ``msb_unit_widened`` draws every unit of U15 10% wide in the array's description. Signoff
finds it in dnl_nominal on the schematic, with a DNL of 1.79 to 1.98 LSB over the three corners (CI at commit
470dd9e).

Dynamic benches
---------------

The step, fft, glitch and noise benches run the whole block on its schematic, with 10 kOhm and 1 pF on each
output returned to VDDA and IREF fed from a source of its own. CLK starts high, so the operating point sets every
latch on the first code. Each later code reaches D halfway through CLK's low phase, and the output follows it at
the next rising edge, from which every time is measured at VDDD/2. The source times are printed to 12
significant digits, so that every 0.1 ns edge keeps its width to the end of the longest record, and each deck
saves only the vectors that its post script reads.

.. list-table:: Dynamic benches
   :header-rows: 1

   * - Bench
     - Stimulus
     - Longest time step
     - Prints
   * - step
     - code 0 to 255 and back, then the static level of codes 0 and 255
     - output pole / 5, 2.0 ns
     - settle_rise_ns, settle_fall_ns, settling_model_ratio
   * - fft
     - 128 updates of a full-scale sine at bin 27, led by its last code
     - one sample's share of an update, 125 ns, with KLU and chgtol 1 pC
     - sfdr_db, idd_ua
   * - glitch
     - code 127 to 128 and back, then the static level of both codes
     - output pole / 20, 0.5 ns
     - glitch_area_pvs, feedthrough_residue_mv
   * - noise
     - ``.noise`` at code 128 with CLK high
     - none
     - q_to_thermal
   * - noise_unit
     - ``.noise`` of one unit at VB1
     - none
     - unit_noise_pa

A step settles when OUTN - OUTP enters half an LSB of its final value for the last time in its update. The final
value is the static level of the code, which the deck solves by ``op`` after the transient, with CLK high and D
at the code, as the dc bench solves its codes. A tail slower than the update therefore leaves the output outside
the band at the end of the update, and the post script fails. The model ratio divides the slower of the two
steps by the three-pole time that the sizing wrote for the corner. The fft post script samples OUTN - OUTP at the
middle of each eighth of an update and searches spurs from the first bin to Fs/2. It fails when the bins beside
the tone lie less than 40 dB below it, which a record that is not coherent does. Bin 27 is the first odd bin
above Fs/5, and an ideal staircase reads 58.2 dB there. The supply current is the average from VDDA, VDDD and
IREF's source over the 128 updates. The glitch area is the area of OUTN - OUTP's departure from a single-pole step
of the corner's output pole between the static levels of the two codes, and the residue is the peak of that
departure, each the larger of the two edges. The noise ratio is (2.35) over the simulated density of OUTN - OUTP
at Fs/2.

.. list-table:: Dynamic benches on the schematic of the whole block, from .ci/run on a clean clone of commit a2a946b on two cores
   :header-rows: 1

   * - Corner
     - Settling, rise and fall
     - Model ratio
     - SFDR
     - Supply current
     - Glitch area and residue
     - Noise ratio
   * - tt
     - 66.8 and 66.8 ns
     - 1.014
     - 57.99 dB
     - 26.37 uA
     - 37.7 pVs, 3.42 mV
     - 373
   * - ss_cold
     - 67.6 and 67.7 ns
     - 1.026
     - 57.98 dB
     - 26.23 uA
     - 33.4 pVs, 2.95 mV
     - 446
   * - ff_hot
     - 66.6 and 66.6 ns
     - 1.010
     - 57.98 dB
     - 26.54 uA
     - 44.6 pVs, 4.06 mV
     - 323

Every locked row holds on the schematic with margin: settling is a sixth of its 400 ns, SFDR 10 dB above its
48 dB, the supply current 5.5 uA below its 32 uA and the noise ratio 32 times its 10. In ``signoff sim`` on the
step bench of commit 02533b9 the static levels differ from the mean over the last eighth of each update by at most
0.00014 LSB at any corner, so no slow tail hides in the step, and the settling times moved by less than 0.1 ns from
the figures taken with that mean.

The glitch is a differential overshoot of about 1.7 mV above the new level 2 ns after the edge, which then decays
with the output pole. The outputs dip together by about 5 mV at 1 ns, while the unary slice and the four binary
slices cross over.

``make compare`` puts each kind of figure beside a second one. The fft bench's rows of the table below come from
the CI run of the table above. The rows of the dc bench's static curve, of the supply estimate, of VDDD and of the
noise come from ``make compare`` on the runs of commit 9e72816, whose fft figures were the same to the printed
digits, and we did not run them again. The glitch rows come from ``make compare`` on the glitch runs of ``signoff
sim`` on commit 02533b9.

.. list-table:: Second figures, from the runs that the paragraph above names
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SFDR, fft bench
     - 57.99 dB
     - 57.98 dB
     - 57.98 dB
   * - SFDR, dc bench's static curve at the fft bench's codes, held 8 points an update
     - 57.99 dB
     - 57.98 dB
     - 57.99 dB
   * - Supply current, fft bench
     - 26.37 uA
     - 26.23 uA
     - 26.54 uA
   * - Supply current, dc bench's currents at the record's codes plus C V f
     - 26.30 uA
     - 26.20 uA
     - 26.39 uA
   * - VDDD alone, fft bench over dc bench plus C V f
     - 1.18
     - 1.10
     - 1.32
   * - Glitch area, rerun at a quarter of the time step over the bench, signed, rising and falling carry
     -
     - 0.992 and 0.993
     -
   * - Glitch area over the feedthrough model without dummies, 5 slices
     - 0.24
     - 0.33
     - 0.20
   * - Noise density, block over 255 lone units and the loads
     - 0.991
     - 0.994
     - 0.984
   * - Noise density, block over (2.36)
     - 2.16
     - 1.98
     - 2.20

The fft bench's SFDR is that of its own codes through the static curve, so the latches, the glitch and the
settling cost nothing at this rate, and quantisation sets the figure. (2.18) gives 120.2 dB for the output
resistance alone, far above both. C V f counts the gate capacitance of each latch node, switch and dummy that
rises when a slice moves, 26.5 fF a move, with 8.3 moves an update on this record. It leaves out the kit cells
and the latch's own crowbar current, which is why the measured VDDD current lies 10 to 32% above it.

The glitch's second figure reruns the glitch deck at ss_cold at a quarter of its time step and integrates the
rerun's signed departure, overshoot positive, in closed form rather than with the bench's own arithmetic. At
ss_cold the two carries differ most, 33.4 and 24.3 pVs, so a swapped edge would read 0.73 or 1.37, a factor of 2
in the area 2 or 0.5, and a reversed sense -1. It catches an error of the post script or of the time step, but
not one that both runs share, such as the deck writer or the sizing's output pole, which sets the reference step.
The feedthrough model is only a bound. It gives each moving slice the full feedthrough step with no dummy, and
the glitch area is 0.20 to 0.33 of it. Playing the unary slice and the binary slices of the carry apart and adding
their departures did not give a second figure either, because the same binary edge gave 101 or 74 pVs depending
on the code around it, and the sum came to 0.25 to 1.19 of the bench's area.

The noise of the block is that of 255 lone units and the two loads to within 1.6%, so the bench adds nothing of
its own. (2.36) gives half that density, because the unit's drain noise in the kit's model, 0.240 pA/rtHz at tt,
is 2.9 times (8/3) kT gm at the unit's gm/ID. The sizing's quantisation-over-thermal ratio (invariant 3) is
therefore 2.2 times too high, and the row still holds with a ratio of 323.

fft time step
~~~~~~~~~~~~~

The fft bench's time step and tolerances come from accuracy. On a record of 16 updates, the first 17 codes of the
bench's sequence, the output sampled as the post script samples it must lie within 0.05 LSB of a run at a 1 ns
longest step with ngspice's default bounds, at each corner. One LSB of OUTN - OUTP is 1.984 mV. The reference runs
took 268, 315 and 345 s of one core at tt, ss_cold and ff_hot. Every run keeps signoff's reltol of 1e-6 and vntol
of 1e-9 unless the table says otherwise.

.. list-table:: Settings tried on 16 updates at tt, one-off runs of the fft deck writer of commit 09974e9, one ngspice run a core on a machine shared with other runs
   :header-rows: 1

   * - Longest step
     - Options
     - CPU
     - Newton iterations
     - Worst difference
   * - 10 ns
     - none
     - 149 s
     - 43,300
     - 0.008 LSB
   * - 10 ns
     - trtol 70, the former setting
     - 94 s
     - 23,200
     - 0.028 LSB
   * - 10 ns
     - KLU
     - 125 s
     - 43,100
     - 0.008 LSB
   * - 10 ns
     - bypass
     - 136 s
     - 43,300
     - 0.008 LSB
   * - 10 ns
     - KLU, reltol 1e-5
     - 79 s
     - 22,600
     - 0.028 LSB
   * - 10 ns
     - KLU, reltol 1e-4
     - 57 s
     - 13,200
     - 0.081 LSB
   * - 10 ns
     - KLU, gear
     - 214 s
     - 56,300
     - 0.019 LSB
   * - 10 ns
     - KLU, trtol 20
     - 112 s
     - 31,800
     - 0.015 LSB
   * - 20 ns
     - KLU
     - 144 s
     - 41,000
     - 0.004 LSB
   * - 50 ns
     - KLU
     - 141 s
     - 40,100
     - 0.008 LSB
   * - 50 ns
     - KLU, trtol 100
     - 53 s
     - 17,900
     - 0.018 LSB
   * - 50 ns
     - KLU, trtol 250
     - 37 s
     - 13,800
     - 0.051 LSB
   * - 50 ns
     - KLU, chgtol 0.1 pC
     - 56 s
     - 21,800
     - 0.008 LSB
   * - 50 ns
     - KLU, chgtol 1 pC
     - 44 s
     - 11,700
     - 0.024 LSB
   * - 50 ns
     - KLU, chgtol 3 pC
     - 29 s
     - 8,800
     - 0.055 LSB
   * - 50 ns
     - KLU, chgtol 10 pC
     - 27 s
     - 7,100
     - 0.085 LSB
   * - 125 ns
     - KLU, chgtol 1 pC, the chosen setting
     - 44 s
     - 11,200
     - 0.024 LSB
   * - 125 ns
     - KLU, chgtol 2 pC
     - 30 s
     - 9,200
     - 0.039 LSB

The chosen setting moves the sampled output by at most 0.024, 0.034 and 0.029 LSB at tt, ss_cold and ff_hot, all
of it at the first sample after a CLK edge. Under signoff's reltol the default chgtol of 10 fC held the step near
10 ps while the logic switched at every code edge. Raising trtol has the same effect as raising chgtol, since the
step follows their product, and trtol 70 with chgtol 1 pC gave the same run as chgtol 10 pC. KLU cut the matrix
time from 30.8 to 17.1 s at the same iteration count. Slower code edges, 1 ns in place of 0.1 ns, saved no
iterations. chgtol 2 pC reached 0.047 LSB at ss_cold, too close to the bound to take.

.. list-table:: Whole records of 128 updates, signoff sim on the fft bench of commit 09974e9 and, for the former setting, of commit 02533b9; the chgtol 2 pC rows and the run marked alone are one-off runs of the same deck
   :header-rows: 1

   * - Setting
     - Corner
     - CPU
     - SFDR
     - Supply current
   * - 10 ns, trtol 70, the former setting
     - tt
     - 624 s
     - 57.996 dB
     - 26.368 uA
   * - 125 ns, KLU, chgtol 1 pC
     - tt
     - 338 s (292 s alone)
     - 57.993 dB
     - 26.368 uA
   * - 125 ns, KLU, chgtol 1 pC
     - ss_cold
     - 352 s
     - 57.976 dB
     - 26.230 uA
   * - 125 ns, KLU, chgtol 1 pC
     - ff_hot
     - 317 s
     - 57.977 dB
     - 26.541 uA
   * - 125 ns, KLU, chgtol 2 pC
     - tt
     - 251 s
     - 57.986 dB
     - 26.368 uA
   * - 125 ns, KLU, chgtol 2 pC
     - ss_cold
     - 291 s
     - 58.001 dB
     - 26.230 uA

The SFDR moved by at most 0.006 dB from the former setting's 57.99, 57.97 and 57.98 dB. A record takes 292 to
352 s of one core a corner, which misses the target of 240 s. What remains is about 3,000 to 4,000 Newton
iterations an update, 4.2 a time point, on the block's 5,145 equations, and no option that we tried lowered it
further within the accuracy bound.

Cells
-----

.. list-table:: dac8_unit
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D
     - output
     - drain, to the segment line
   * - VB1
     - input
     - gate bias from the diode-connected reference units
   * - VSS
     - supply
     - source, body and the cell's own p-tap

.. list-table:: dac8_switch
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - N2
     - input
     - the segment line, the cascode's source
   * - VB2
     - input
     - cascode gate bias
   * - Q, QN
     - input
     - switch drive from the latch. QN low steers the segment's current into OUTP.
   * - OUTP, OUTN
     - output
     - current outputs, into loads returned to VDDA
   * - VDDA
     - supply
     - nwell of the switches and dummies
   * - VSS
     - supply
     - body of the cascode

.. list-table:: dac8_bias
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VB1
     - input
     - gate of the reference units, which the copies mirror
   * - VB2
     - output
     - cascode gate bias from the generator
   * - VDDA
     - supply
     - source and nwell of the PMOS mirror, and its n-tap
   * - VSS
     - supply
     - sources and bodies of the NMOS, and the p-taps

.. list-table:: dac8_latch
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D
     - input
     - the segment's line from the decoder, taken while CLK is high
   * - CLK
     - input
     - transparent while high, holding while low
   * - Q, QN
     - output
     - switch drive, Q high and QN low once D is high, each crossing near VSS
   * - VDDD
     - supply
     - the PMOS's sources and nwell, and the top rail
   * - VSS
     - supply
     - the NMOS's sources and bodies, and the bottom rail

The cells are drawn on the primitives of the kit module (``beacon_weights/kits/sky130a_draw.py``), a device
strip, a contact stack, a tap, a rail and a via, so the cell code names no layer or rule of the kit. The unit's channel runs along y, with a floating dummy poly line beyond each end and a p-tap column along its
left side. Every unit carries its own tap, so no n-diffusion of the array will be more than a few um from a
tap, and every unit sees the same surroundings. VSS and VB1 are met1 rails from edge to edge, for abutment in
rows of 32, and D rises to a met2 stub. The slice is a mirror image about its centre line except for one met2
bridge where Q and QN cross.

The latches run on VDDD and drive Q and QN between VSS and VDDD. VDDA - VDDD must not exceed 0.36 V, which
is the case whenever both supplies are inside their tolerance. The switch length is chosen for that
skew, and the segment bench drives the off gate from the lowest VDDD.

The bias cell is drawn bottom up: a p-tap along its foot, one row of NMOS with their channels along y and their
top terminals in one line, and the PMOS mirror in an nwell under an n-tap. A p-tap column runs up the left side,
so that the far end of a long channel stays within latch-up distance of a tap. The copies' gates share the VB1
rail, MID and each diode's tie run on the local interconnect, and PG and VB2 rise to the mirror on metal 2.

The latch is one row of the kit's standard cells, 25 sites and 11.5 by 2.72 um, with the VSS rail along its
foot and the VDDD rail along its top in metal 1, drawn like the kit's so that it abuts them in the logic row.
The NMOS sit in a band along the foot and the PMOS under the nwell along the top, and each gate runs through
both bands with its contact between them. One NMOS diffusion holds the pass devices, the input inverters and
the keepers, and the two NORs follow, with a p-tap at the left end and an n-tap at the right. The one row fits
only the smallest devices that the sizing gives today. The pass devices, the input inverters' NMOS and the
keepers' NMOS share one width, and the tiler refuses a wider pass device or NOR NMOS, or a much wider inverter
PMOS, rather than draw it, so a spec that asks for one needs a layout of two rows.

Sign-off
--------

``signoff run signoff/dac8_sky130.toml``, run by ``.ci/run`` on a clean clone of commit f8a6e83, ended in SIGNOFF
OPEN, with drc, lvs, pex, lock, rebuilt and faults passing and every open row on the pending list. The figures below,
and those of the bias bench above, are from that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - dac8_unit
     - dac8_switch
     - dac8_bias
     - dac8_latch
   * - bounding box
     - 2.79 x 11.23 um
     - 4.89 x 4.60 um
     - 10.73 x 16.89 um
     - 11.50 x 3.20 um, rails included
   * - area
     - 31.33 um2
     - 22.49 um2
     - 181.18 um2
     - 36.80 um2
   * - extracted wiring capacitance
     - 3.01 fF
     - 5.47 fF
     - 17.71 fF
     - 11.64 fF

The segment bench holds 16 units and one slice on their extracted netlists, with OUTP pulled to its full-scale
level by a stand-in current of 239 x I_LSB. Its bias is the block's own: four reference units fed with
4 x I_LSB give VB1, and a ``dac8_bias`` on the same VB1 gives VB2. Its rows are the project's own and hold at
tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Range over the corners
   * - segment_current
     - 1.52 to 1.68 uA
     - 1.584 uA
     - ss_cold
     - 1.584 to 1.588 uA
   * - segment_rout
     - at least 275 MOhm
     - 988 MOhm
     - ss_cold
     - 988 to 1,663 MOhm
   * - off_switch_leakage
     - at most 1.3 nA
     - 0.774 nA
     - ff_hot
     - 0.61 fA to 0.774 nA

Two of these figures were also computed another way. The kit table gives 0.771 nA for the same off switch,
from a separate ngspice run on a lone device, against 0.774 nA on the extracted slice. The sizing's model of
the segment's output resistance gives 1.10 GOhm from the tt figures of the kit table, with the cascode read at
its own current density, and the bench measured 0.99 GOhm at ss_cold and 1.66 GOhm at tt.

The planted fault ``cascode_short_l`` draws the cascode 0.1 um shorter in the layout only, and LVS refuses it
("XMcas is nfet_01v8 W=0.5 L=0.5 in the schematic and W=0.5 L=0.4 in the layout"). Signoff also plants
``vb2_window_no_mismatch`` and ``thermometer_swap`` and finds the window check's flag message and the decoder
check's "not monotonic", as the sections on those checks say.

We ran ``.ci/run`` on clean clones of commit a2a946b with an empty HOME on this machine, where nproc gives 8
cores: once held to two cores with ``taskset -c 0,1``, under which signoff also uses two, at the same time once on
the other six cores, and then once on all eight with the machine to itself.

.. list-table:: CI stages at commit a2a946b
   :header-rows: 1

   * - Stage
     - 2 cores
     - 6 cores, at the same time
     - 8 cores
   * - install and Python environment
     - 23 s
     - 25 s
     - 25 s
   * - build
     - 3 s
     - 3 s
     - 4 s
   * - pytest
     - 62 s
     - 56 s
     - 55 s
   * - make check-models
     - 51 s
     - 35 s
     - 30 s
   * - make check-window
     - 141 s
     - 95 s
     - 107 s
   * - make check-decoder
     - 2 s
     - 3 s
     - 3 s
   * - make check-levels
     - 176 s
     - 103 s
     - 115 s
   * - signoff
     - 2,084 s, of which 1,659 s spec and 424 s faults
     - 1,011 s, of which 548 s spec and 461 s faults
     - 772 s, of which 466 s spec and 305 s faults
   * - total
     - 42.4 min
     - 22.2 min
     - 18.6 min

All three runs ended in SIGNOFF OPEN with every open row on the pending list. On eight cores, all busy, each
run was slower than on two: the fft bench took 297, 336 and 268 s and an mc sample 7.5 to 9.0 s on average and
14.5 s at the longest. On two cores the spec stage's runs
added up to 3,255 s, which the table below splits by bench. The fft bench took 260, 269 and 252 s of one core at
tt, ss_cold and ff_hot, against 12.6 to 16.0 minutes before, and an mc sample 7.4, 7.0 and 8.4 s on average at
tt, ss_cold and ff_hot, 8.3 s with the skew, and 12.5 s at the longest.

.. list-table:: The spec stage's runs by bench, two-core run at commit a2a946b, wall time of each run
   :header-rows: 1

   * - Bench
     - Runs
     - Time
   * - mc
     - 120
     - 913 s
   * - fft
     - 3
     - 781 s
   * - dc
     - 3
     - 464 s, of which 258 s at ss_cold
   * - mc_skew
     - 40
     - 332 s
   * - glitch
     - 3
     - 297 s
   * - latch
     - 6
     - 217 s
   * - step
     - 3
     - 142 s
   * - dc_skew, bias, noise, noise_unit, segment
     - 19
     - 108 s

The planted faults took 424 s on two cores, against 775 s before. Each fault copies the project with its build,
the Python environment included, but a copy of it took about a second, so copying was not where the time went.
``vb2_window_no_mismatch`` ran ``make check-window`` over all three corners twice, once on a clean copy and once
patched, about 6 minutes of one core each. It flags 23 of 40 samples at every corner, so its command now checks
ss_cold alone (``make check-window CORNERS=ss_cold``), with that corner's own seed, and the two runs took 52 and 40 s.
What remains is ``msb_unit_widened``, whose dc bench at the three corners took 7 minutes, most of it at ss_cold,
where the dc bench's ``.dc`` sweep still falls back to gmin stepping.
