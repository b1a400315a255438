Design of the 8-bit DAC on SKY130
=================================

The proof block is a segmented current-steering DAC with 4 unary and 4 binary bits, 100 nA per LSB and
1 MS/s, driving two 10 kOhm loads of 1 pF each, on sky130A at 1.8 V +-10%. Each of its 255 units is one NMOS
current source, and each of its 19 segments has an analog slice with an NMOS cascode, a PMOS switch pair in
triode and two half-area PMOS dummies against clock feedthrough. This document covers the two cells that
exist so far, the unit (``dac8_unit``) and the slice (``dac8_switch``), and the MSB segment that joins them.
The array, the bias, the logic row and the top block are listed in ``signoff/pending``.

Sizing
------

``beacon-weights size specs/dac8_sky130.py`` runs the steps of the thesis's design strategy (Section 3.1)
in its order. The figures below are from that command at commit 61fce97, with the committed kit table.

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
     - R_LSB of at least 4.40 GOhm holds (3.4) to 0.5 LSB at 1.98 V.
   * - 3.1.6
     - current source
     - VB1 = 0.596 V at tt, inversion coefficient 0.83.
   * - 3.1.7
     - cascode, switch, VB2
     - Cascode 0.5/0.5 um, switches 0.84/0.5 um, dummies 0.42/0.5 um. VB2 = 1.165 V, in the window of
       0.910 to 1.420 V at 1.62 V with mismatch at the guard S. The upper edge is the highest VB2 that the
       bias generator can make.

The sizing then asserts its invariants. With VDDA - VDDD at 0.36 V, the off leakage of 19 slices costs
0.15 LSB, and with the output resistance the total is 0.29 LSB of the 0.5 LSB share. The three-pole
settling model gives 62.6 ns, and the feedthrough estimate is 0.10 mV through the overlap and 0.52 mV
from the channel for one switch.

The square-law form of (3.1) asks 158 um2 for the same unit, because the unit sits in moderate inversion,
where 2/(VGS - Vt) overstates gm/ID. The sizing uses the kit table's measured sigma(ID)/ID x sqrt(WL) instead.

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

The unit's channel runs along y, with a floating dummy poly line beyond each end and a p-tap column along its
left side. Every unit carries its own tap, so no n-diffusion of the array will be more than a few um from a
tap, and every unit sees the same surroundings. VSS and VB1 are met1 rails from edge to edge, for abutment in
rows of 32, and D rises to a met2 stub. The slice is a mirror image about its centre line except for one met2
bridge where Q and QN cross.

The latches run on VDDD and drive Q and QN between VSS and VDDD. VDDA - VDDD must not exceed 0.36 V, which
is the case whenever both supplies are inside their tolerance. The switch length is chosen for that
skew, and the segment bench drives the off gate from the lowest VDDD.

Sign-off
--------

``signoff run signoff/dac8_sky130.toml`` on a clean clone of commit 61fce97 ended in SIGNOFF OPEN, with drc,
lvs, pex, lock and faults passing. The figures below are from that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - dac8_unit
     - dac8_switch
   * - bounding box
     - 2.79 x 11.23 um
     - 4.89 x 4.60 um
   * - area
     - 31.33 um2
     - 22.49 um2
   * - extracted wiring capacitance
     - 3.01 fF
     - 5.47 fF

The segment bench holds 16 units and one slice on their extracted netlists, with VB1 from one more unit wired
as a diode and fed with 100 nA, VB2 from the sizing, and OUTP pulled to its full-scale level by a stand-in
current of 239 x I_LSB. Its rows are the project's own and hold at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Range over the corners
   * - segment_current
     - 1.52 to 1.68 uA
     - 1.565 uA
     - ss_cold
     - 1.565 to 1.594 uA
   * - segment_rout
     - at least 275 MOhm
     - 956 MOhm
     - ss_cold
     - 956 to 1,594 MOhm
   * - off_switch_leakage
     - at most 1.3 nA
     - 0.774 nA
     - ff_hot
     - 0.15 fA to 0.774 nA

Two of these figures were also computed another way. The kit table gives 0.771 nA for the same off switch,
from a separate ngspice run on a lone device, against 0.774 nA on the extracted slice. The sizing's model of
the segment's output resistance gives 0.96 GOhm from the tt figures of the kit table, and the bench measured
0.96 GOhm at ss_cold and 1.59 GOhm at tt.

The planted fault ``cascode_short_l`` draws the cascode 0.1 um shorter in the layout only, and LVS refuses it
("XMcas is nfet_01v8 W=0.5 L=0.5 in the schematic and W=0.5 L=0.4 in the layout").
