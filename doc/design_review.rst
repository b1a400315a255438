Design review
=============

The plan of the 8-bit DAC went through two reviews before any design work. The first found R1 to R10 and ran
small ngspice decks on the kit models for each. The second found C1 and C2 by reading the plan and the
specification, without simulation, and we ran the shortest simulation that shows each. This table gives each finding with the test or run that now covers it,
or the row of ``signoff/pending`` that it waits on while its part is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1 off-state leakage of the PMOS switches
     - high
     - At ff_hot a pfet_01v8 of L 0.15 um at VSG = 0 with up to 255 mV across it leaks 7 to 23 nA a slice,
       which bent a stand-in core by 0.85 LSB against a 0.5 LSB share.
     - Switches and dummies at L of at least 0.35 um, the off current at the hot corner in the kit table, and a
       leakage bound in the sizing beside the output-resistance share.
     - The sizing's switch step and invariant 4 (``tests/test_sizing.py``, including the minimum-length case of R1),
       and the ``off_switch_leakage`` row of the segment bench at all three corners. The whole-core case
       waits on ``unbuilt/bench/mc``.
   * - R2 the ``.dc`` code sweep keeps the previous code's solution
     - high
     - With reltol 1e-3 a clean array read DNL 1.0 LSB at ss_cold.
     - reltol = 1e-6 and vntol = 1e-9 for every bench, and ``op`` re-solves of the carries in the dc
       post-processing.
     - The options are in ``[spice]`` of ``signoff/dac8_sky130.toml`` and apply to the segment bench. The
       re-solves wait on ``unbuilt/bench/dc``.
   * - R3 the window check's edge rule finds no edge
     - high
     - The MSB segment's current rises with VB2 all the way to 2.6 V, so an edge set below a plateau flags
       clean and faulty copies alike.
     - Edges from the saturation margins of the units and the cascode, with OUTP pulled to its full-scale
       level, the upper edge capped at what the VB2 generator can make.
     - ``unbuilt/check/window``. The segment bench already holds OUTP at its full-scale level with the same
       stand-in current.
   * - R4 the unit's mismatch depends on the model library
     - high
     - The ngspice library gives 3.2 to 3.3% at W 1.1 um and L 8.8 um, the combined library 2.2%.
     - The kit table holds sigma(ID)/ID x sqrt(WL) from both libraries, and the sizing uses the larger.
     - ``beacon_weights/kits/sky130a_table.py`` from ``make kit-table KIT=sky130A``, and the library choice in
       ``tests/test_sizing.py`` in both orders.
   * - R5 CI does not fit in an hour with the Monte Carlo on the whole block
     - high
     - 120 runs of 59 s on the whole block.
     - The Monte Carlo runs on the extracted analog core, and CI prints the time of every stage.
     - ``.ci/run`` prints the stage times. The core bench waits on ``unbuilt/bench/mc``.
   * - R6 the window check's flag limit does not match its guard
     - medium
     - A guard of 1.645 sigma flags 19% of clean samples.
     - The window check uses its own guard of 3 sigma and compares the simulated sigma of each edge shift.
     - ``unbuilt/check/window``.
   * - R7 SFDR over the whole resampled record sees the hold images
     - medium
     - The first image at Fs - f0 reads as a spur of the tone.
     - Spurs are searched from the first bin to Fs/2.
     - ``unbuilt/bench/fft``.
   * - R8 the feedthrough model was compared with a cancelled residue
     - low
     - With the half-area dummies the residue is 0.38 to 0.82 of the estimate.
     - The model check runs one slice toggled with no segment current and its dummy gates held still.
     - ``unbuilt/check/models``. The sizing prints the estimate.
   * - R9 the PMOS switch drive gave the opposite output sense
     - low
     - With Msw_p driven by Q, OUTN - OUTP falls with the code.
     - Msw_p takes QN and Msw_n takes Q.
     - ``tests/test_netlist.py`` holds the drive, and the segment bench measures the current into OUTP with
       QN low. The sign of OUTN - OUTP at full scale waits on ``unbuilt/bench/dc``.
   * - R10 the planted DNL fault aimed at a row outside the lock
     - low
     - The draft locked file held 6 rows.
     - The locked file holds every row.
     - signoff's lock check, in every ``signoff run``.
   * - C1 VDDD below VDDA turns the off switches partly on
     - not rated
     - With VDDA at 1.98 V and VDDD at 1.62 V, both in tolerance, the off switch sees VSG = 0.36 V at 125 C.
       The kit table from ``make kit-table KIT=sky130A`` gives 3.1 nA for a 0.84 um switch at L 0.35 um there, so 19 slices can reach 0.58 LSB
       against a 0.25 LSB leakage share. The case held for the plan's shortest switch.
     - The spec states the largest VDDA - VDDD (0.36 V, both supplies at opposite ends of their tolerance),
       the sizing bounds the leakage at that skew, and the benches drive the off gate from the lowest VDDD.
     - The sizing now draws the switches at L 0.5 um (0.77 nA in the kit table, 0.15 LSB for 19 slices), and
       ``tests/test_sizing.py`` holds both lengths. The ``off_switch_leakage`` row of the segment bench,
       whose Q sits at 1.62 V at every corner, measured 0.774 nA at ff_hot on the extracted slice in the signoff run of commit 61fce97. The dc
       and core sweeps with VDDD low wait on ``unbuilt/bench/dc_vddd_low`` and ``unbuilt/bench/mc_vddd_low``.
   * - C2 the unit array has no substrate taps inside it
     - not rated
     - The central units of an 8 x 32 grid lie more than 35 um from the ring's taps, against 15 um on SKY130
       and 20 um on SG13G2.
     - Every unit cell carries its own p-tap tied to VSS, so all units see the same surroundings and no
       n-diffusion of the array is more than a few um from a tap.
     - ``dac8_unit``'s layout, clean in signoff's DRC and LVS. The tap distance check of both kits waits on
       ``unbuilt/check/rules``.
