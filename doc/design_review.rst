Design review of the dac10 plan
===============================

The plan was reviewed before any design work, and a second reading of the plan
and the specification added four cases later. The plan's own second round on the
switch drive added findings 10 to 13, and the headroom step was read by a reviewer
who had no part in it. We keep each finding here with the fix now in the design
and the test or run that must cover it. The state says whether that test runs now
or which part it waits for.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - At ss, -40 °C, 1.62 V and res low a pfet_01v8 switch puts its source node
       at 1.1 to 1.3 V, so M_CS and M_CAS leave saturation and every MSB step gains
       about 0.6 LSB of DNL.
     - blocker
     - M_CAS and both switches are pfet_01v8_lvt, the LSB switch keeps the MSB
       switch's L at 1/16 of its width, and VBC tracks the corner.
     - The headroom check at every crossing, each figure against an operating
       point, every array device saturated by 50 mV; dnl_corners and dnl_carry at
       ss_cold.
     - Done for the stack. ``nilstar headroom`` checks M_CS, M_CAS and both
       switches at 81 crossings, and ``tests/test_cells.py`` holds every hand
       margin of the MSB and LSB cells to an ngspice operating point at tt,
       ss_cold, ff_hot and the tightest crossing. At ss_cold the simulated
       margins of M_CS and M_CAS are 196 and 208 mV or more (both cells'
       operating points from ``nilstar/cells.py`` at commit 2bc8a6b).
       dnl_corners and dnl_carry wait for the static bench.
   * - 2
     - VBP must reach 0.14 V at ss_cold, and a pfet_01v8 OTA input pair at
       VREF = 0.5 V needs its tail above AVDD there. The VBP load is about 280 pF.
     - blocker
     - lvt input pair of at least 85 µm² per device, VBP range 0.1 to 0.85 V with
       gain at both ends, 25 µA of start-up pull-down, phase margin for the chosen
       driver.
     - The bias bench at every corner: loop error, margins, phase margin, start-up.
     - Waits for the bias cell. ``nilstar headroom`` puts VBP at 0.134 to
       0.748 V over the 81 crossings, inside the 0.1 to 0.85 V range, and refuses
       a design whose VBP leaves it.
   * - 3
     - The CI budget counted 2,200 devices where the block holds 3,500 to 4,700,
       which gives about 82 minutes on two cores.
     - major
     - The plan counts the real size, the first extracted core is timed on two
       cores, each fault is budgeted at the full cost of its row.
     - A timed sign-off run with each step's time in the CI budget note.
     - Started. The budget note holds the times of the unit cells. The core waits
       for its layout.
   * - 4
     - With M_CAS shorted the saturated switch still cascodes, so sfdr is
       expected to stay above 58 dB.
     - major
     - None to the design. A schematic study measures SFDR with and without
       M_CAS, and a fault that is not caught stays a listed miss.
     - The shorted-cascode study, then the fault entry.
     - Started. Without the switch (``nilstar impedance design/dac10.yaml`` at
       commit 7624a22, I_u following R_B) the unit is 432 MΩ at tt with M_CAS
       and 79 MΩ with M_CAS shorted, and 55 MΩ shorted at ss_cold. With
       N·R_T/(4 Z_u) that is HD2 near −77 dB, −62 dB and −59 dB before the
       switch adds its own gain, so the fault is expected to leave sfdr above
       58 dB, at ss_cold by only about 1 dB. The sfdr study waits for the sfdr
       bench.
   * - 5
     - A 10/10 M_CS drawn in place overlaps its neighbour, so the doubled-W fault
       copy crashes LVS.
     - major
     - The faulted unit sits in an edge quad and the neighbouring dummy's M_CS is
       wired in parallel.
     - The fault copy through DRC, LVS and extraction, dnl_corners near +1 LSB.
     - Waits for the array. The dummy now has its cascode drain on AVDD and no
       OUT port, so the fault copy needs a dummy variant whose M_CS drain reaches
       the faulted unit.
   * - 6
     - laygo2 0.6.9 composes MX and MY into MXY, drawn by Magic as a 270°
       rotation, and raises on R180.
     - major
     - Unit, dummy and quad are cells of their own, placed as plain instances.
     - A test exports a quad in R0, MX, MY and R180 through laygo2 and Magic,
       checks every instance box and marker, and runs LVS on the quad.
     - Done here (the layout orientation test, and lvs of ``dac10_quad`` in the
       sign-off run).
   * - 7
     - Three segments per R_T carry 143 µA/µm at ss_cold, above the kit's
       preferred 100 µA/µm.
     - minor
     - (k, p, q) = (31, 11, 3) gives 39 µA/µm. nilstar enforces the density and
       estimates the self-heating INL.
     - A resistors test just past 100 µA/µm, and the self-heating estimate
       against a hand calculation.
     - Done. ``nilstar resistors`` drops every set over 100 µA/µm at the
       highest-current corner (res low, -40 °C, with the OTA's 1 % offset) and
       takes (31, 11, 3) at 39.5 µA/µm. Its self-heating estimate is 0.092 K
       and 0.025 LSB at res low, 125 °C, and finding 7's (31, 3, 11) gives
       144.5 µA/µm, 1.34 K and 0.34 LSB.
       ``tests/test_resistors.py`` holds cases just past and just inside
       100 µA/µm and both estimates against hand calculations.
   * - 8
     - The resize example asked for 1 V full scale in a way that reads as 1 V per
       output, which takes the switch out of saturation.
     - minor
     - The example is 0.5 V per output into 490 Ω at 1 µA, and nilstar refuses a
       full scale above V_B - V_dsat,sw.
     - ``nilstar size`` on both files, and a 1 V request that must be refused.
     - Done in ``nilstar headroom``. ``tests/cases/headroom/one_volt.yaml`` is
       refused by the nominal check at tt: its output resistance misses at the
       tt corner, and its window closes among the tt crossings, and the refusal
       names both. ``design/dac10_1ua.yaml`` passes with 59.0 mV of overlap
       (``nilstar headroom`` at commit 4bad497, held by
       ``tests/test_headroom.py``), once the target's generator may take 32
       unit copies at 1 µA, and goes through ``nilstar build`` to netlists and
       to unit, dummy and quad layouts named ``dac10_1ua_*``, which pass DRC,
       LVS, extraction and the rebuilt check in ``tests/test_design_names.py``.
   * - 9
     - Mismatch was measured at the typical corner only, where a device in triode
       at ss_cold can mismatch more.
     - minor
     - With every device saturated, the datasheet run repeats the 40 samples at
       ss_cold and ff_hot.
     - The characterisation run in the datasheet.
     - Waits for the static bench and the datasheet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 26 14

   * - No.
     - Case
     - What we found
     - Rule now in the design
     - State
   * - 1
     - A full-scale bench written from the plan reads OUTP only, while the rows
       ask for the worse output. 5 Ω of wiring in series with OUTN's 244 Ω adds
       2 % that nothing else sees.
     - Holds for the plan. No bench exists yet, so nothing was simulated.
     - ``fs_error_pct`` is the signed error of larger magnitude of OUTP (code 1023
       minus code 0) and OUTN (code 0 minus code 1023).
     - Not built yet, listed under the full_scale rows.
   * - 2
     - No setup or hold time is given at TM and TL, while CLK is buffered inside.
       If TM[31] is taken new and TL old at the 511 to 512 step, the output sits at
       527 for a whole period.
     - Holds for the plan. The latch is not built.
     - The block specifies setup and hold against CLK with hold no greater than
       zero, and the sfdr and settling benches change data at those limits.
     - Not built yet, listed under the latch cell and the sfdr and settling rows.
   * - 3
     - The full-scale cap V_B - V_dsat,sw was to be checked at the slowest corner,
       where it is loosest.
     - Holds, and it is worse than the case says. A representative MSB switch
       (lvt, L = 0.35 µm, W = 4 or 8 µm, 16 units) gives a cap of 0.71 V at
       ss_cold, 0.51 V at tt and 0.25 to 0.26 V at ff_hot, and the MSB switch
       that ``nilstar headroom`` sized (39.82/0.35 µm) gives 0.68, 0.48 and
       0.24 V (``benches/studies/switch_fs_cap.py`` at commit 6229a5e, gate at
       VSS, I_u of each corner from the build). With its gate at VSS the on
       switch leaves saturation near a 0.5 V full scale at ff_hot.
     - The headroom check compares the highest output, tolerance included, with
       V_B - V_dsat,sw at every crossing and refuses on the smallest margin. The
       switch cell must keep the switch saturated at ff_hot (a raised low level
       on the switch gate is one way) or show that the lost cascode gain leaves
       every row met.
     - Still open, listed under the headroom tool and the switch cell.
   * - 4
     - The reference stack sits outside the dummy ring with no dummies of its own
       and no balance about the array centre. At g_m/I = 5.6 per volt a 3 mV
       shift moves full scale by 1.7 %, and the kit models no gradient.
     - Holds for the plan. The array is not built.
     - The reference units are spread evenly about the array centre with dummies
       on every exposed side, the project's layout rule checks both, and the
       full-scale estimate includes gradients.
     - Started. The full-scale budget of ``nilstar resistors`` takes the
       stack's centroid offset under a linear threshold gradient, 1 mV/mm
       assumed since the kit models none. Spread as 8, 8, 8 and 7 units on the
       four sides, the 31 units sit 7.9 µm off the centre and the gradient adds
       0.004 % of full scale. On one side it would add 0.086 %. The stack's
       layout and the layout rule wait for the array.

Repairs after the first cells
-----------------------------

A later reading of the first cells found three faults. Each is fixed here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26 10

   * - No.
     - Case
     - Fix
     - Covered by
     - State
   * - 1
     - Two quads placed one above the other fail met2.2 at the seam, because
       the AVDD via1 pads stop 10 nm short of the quad edge and leave a 20 nm
       notch. Each cell passes alone, while the array abuts them.
     - A strap via pad that ends within half a met2 space of the quad's top or
       bottom edge is carried to the edge.
     - DRC of tiles that the array uses (quads 2 × 3, units and dummies in a row
       and a column, a unit beside a dummy, a quad inside a ring of dummies) at
       two unit sizes, in ``tests/test_layout_tiles.py``.
     - Done
   * - 2
     - The dummy's cascode drain is its OUT bar, which would float at the outer
       edge of the dummy ring.
     - The dummy's cascode drain is tied to AVDD through its gate column, and
       the dummy has no OUT port.
     - LVS of ``dac10_dummy`` in the sign-off run, and the tiles above.
     - Done
   * - 3
     - On a fresh clone ``make`` stops with ``No module named 'laygo2'``,
       because only ``.ci/run`` installed the Python packages.
     - ``make`` creates ``build/venv`` and installs the package when it is
       missing or older than ``pyproject.toml``. ``.ci/run`` installs only
       python3-venv as root.
     - A CI step runs ``make`` in a clean clone with an empty HOME.
     - Done

The switch drive
----------------

These four findings come from the plan's second round, which moved the switch's
on level from VSS to VSWL.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26 10

   * - No.
     - Case
     - Fix
     - Covered by
     - State
   * - 10
     - A full-scale step dumps every on switch's gate charge into VSWL. V_B of
       every cell follows, and the common nodes give charge back to the output
       while VSWL recovers, about 0.6 LSB at 20 ns for a 20 ns recovery.
     - The error must stay below 0.1 LSB 20 ns after the step, and the settling
       and sfdr benches carry the VSWL loop at transistor level.
     - The settling bench, and the VSWL loop's step test in the bias bench.
     - Waits for the bias cell, listed under it. ``nilstar headroom`` now gives
       the charge of one full-scale step (3.90 pC, 21.7 mV on 180 pF) for that
       bench.
   * - 11
     - At ff, 125 °C, 1.62 V and res low the window is 0.775 to 0.839 V, and a
       target of 0.85 V lies above it. The LSB switch sits 12 to 36 mV off the
       MSB switch, and its mismatch adds ±55 mV.
     - Every resistor corner at every temperature and supply enters the check,
       and the overlap check counts the LSB offset, the mismatch of both
       switches and the VSWL ripple, widening the windows before it refuses.
     - ``nilstar headroom`` at 81 crossings, tests just inside and just past the
       50 mV overlap, and operating points of the MSB and LSB cells at the
       tightest crossing.
     - Done. The tightest crossing is still ff, 125 °C, 1.62 V, res low, with
       58.2 mV of overlap after the LSB switch was widened to 1/8 of the MSB
       switch (``nilstar headroom`` at commit 4bad497).
   * - 12
     - At ff, 125 °C, AVDD 1.62 V, DVDD 1.98 V, res low, a driver crossing at 23 %
       of the swing lifts V_B to 1.04 V, where M_CS and M_CAS have no margin.
     - The crossing point is specified in volts above VSWL and checked at every
       crossing with DVDD at both ends.
     - The driver check of ``nilstar size`` and ``build`` at every crossing with
       DVDD at both ends, which refuses a driver whose gates cross above the
       limit ``nilstar headroom`` prints, and the latch bench's crossing and
       V_B rise rows at the specification's corners on the extracted cells.
     - Done. The limit is 125.7 mV at the tightest crossing, and the gates
       cross at most 51.6 mV above VSWL there (DVDD 1.98 V, MSB cell, ``nilstar
       size`` at commit ebcc3c0). The extracted cells keep 62 mV of margin at
       the specification's corners (``signoff run`` at commit 8d3b77d).
   * - 13
     - V_SG of the switch was taken with the gate at VSS, where V_B is near
       0.45 V, so the body effect was overstated.
     - Every device figure is taken at the device's own source-to-body voltage.
     - ``nilstar headroom`` against operating points of the MSB and LSB cells.
     - Done. The hand V_B agrees with the operating point within 2 mV for the
       MSB cell and 10 mV for the LSB cell at tt, ss_cold, ff_hot and the
       tightest crossing, the tolerances of ``tests/test_cells.py``.

Review of the headroom step
---------------------------

A reviewer who had no part in the headroom step read the requirements and the
change, and worked cases with operating points and transients of single devices
and of whole cells. Eight more cases turned up while the step's own tests and runs
went, rows 9 to 16.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26 10

   * - No.
     - Case
     - Fix
     - Covered by
     - State
   * - 1
     - The VSWL ripple counted the MSB switches only. Each LSB cell's gate load,
       sized to the MSB switch's gate area with source and drain on AVDD, is
       fully inverted at VSWL and gives up 113 to 123 fC, so a full-scale step
       puts 4.55 pC into VSWL, not 2.7 pC.
     - The gate load is sized for the MSB switch's gate charge, not its area,
       from a charge sweep of the load at the typical crossing. The ripple is
       63 Q_MSB + 15 (Q_LSB + Q_load) at its largest crossing, with DVDD at its
       highest.
     - The gate charge of every device in the headroom sweep, the ripple in
       the window, and a hand case of the ripple in ``tests/test_headroom.py``.
     - Done, then changed by the latch step's review (its row 1): the loads now
       sit on the cell's common node at the MSB switch's gate area less the LSB
       switch's (34.84 µm), and the LSB cell's charge is 51.4 fC against 52.4 fC
       for the MSB switch. The latch step's driver check measures each cell's
       charge into VSWL in a transient.
   * - 2
     - A current sink under the VSWL replica cannot hold the replica switch's
       drain at the highest output, because it sits in series with the
       replica's current sources. With the drain at 0 V VSWL rises by up to
       47 mV.
     - The replica switch's drain goes to VSS through R_B segments (6 for
       dac10, 0.516 V at every corner, because they track R_B). Only the VBC
       replica has a sink, at V_DS = VBC.
     - The replica load and the replica switch's least V_SD - V_dsat in the
       headroom report, which refuses a design under 50 mV, with cases just
       past 50 mV in both orders in ``tests/test_headroom.py``. The bias bench
       must show it.
     - Done in the plan of the replica: 167 mV at least. The bias cell is not
       built.
   * - 3
     - The VSWL loop compares V_B near 0.83 V with its target at AVDD = 1.62 V.
       A pfet_01v8_lvt input pair would need its tail above AVDD at ss, -40 °C.
     - The VSWL loop takes an nfet_01v8_lvt input pair, and its tail margin is
       checked at every crossing.
     - A tail-margin row of the bias bench.
     - Waits for the bias cell, listed under it.
   * - 4
     - The LSB switch's V_SG was taken at the MSB switch's source voltage,
       which put the LSB cell's V_B up to 7 mV off its operating point.
     - The LSB switch is swept at its own source voltage, V_B,target plus its
       mean offset, iterated with the target.
     - The LSB cell's V_B against its operating point in ``tests/test_cells.py``.
     - Done.
   * - 5
     - V_SD,cs is held by VBC, so a unit whose M_CAS threshold is 3σ off moves its
       own V_SD,cs by up to ±21 mV, which neither M_CS's margin nor the window's
       top counted.
     - M_CS's bound on V_SD,cs and the window's top both keep 3σ of the
       cascode's V_SG mismatch, measured at its own geometry.
     - The headroom figures. A Monte Carlo of a whole MSB cell at ss, 125 °C is
       not run.
     - Done in the check. V_SD,cs rose from 0.47 to 0.485 V.
   * - 6
     - The target itself was taken as exact, though the bias OTA's offset
       (5 mV, 3σ) moves it by the multiple, and the VSWL loop's offset and the
       generator's mismatch add. A ratio 12/7 of VREF cannot be made from unit
       copies of the reference current and R_B segments.
     - The target's error (offsets of 5 mV each and 0.5 % of generator mismatch,
       3σ, root sum of squares) is part of every cell's spread, and the target
       is n/(k q) VREF with n a product of at most 16 unit copies and 16
       segments.
     - ``nilstar headroom`` prints the generator and the error.
     - Done. The target is 154/93 VREF (11 copies into 14 segments), with an
       error of 10.5 mV. A VREF away from 0.5 V is not checked, because the
       specification fixes it, and the datasheet must state the range.
   * - 7
     - VSWL was allowed down to 0 V, where the regulator's pull-down is deep in
       triode and cannot sink the drivers' charge with gain.
     - VSWL rests on a 0.1 V floor. Where the target would need less, V_B sits
       above the target and must still lie in that crossing's window.
     - The floor in ``nilstar headroom`` (marked in its table).
     - Done. VSWL rests on its floor at ss, -40 °C at every supply.
   * - 8
     - The switch mismatch came from a coefficient pooled over lvt geometries
       from 0.5 to 10 µm long, which overstates it at L = 0.35 µm by about half.
     - The MSB switch, the LSB switch and M_CAS are each run by Monte Carlo at
       their own geometry (200 samples, seeds 301 to 303), and the upper bound
       of each interval is used.
     - The headroom report.
     - Done.
   * - 9
     - The plan's VSWL range of 0 to 0.55 V leaves no room. At ss, -40 °C,
       1.98 V the switch needs V_B,target at or above its V_SG, and at ff,
       125 °C, 1.62 V, res high VSWL must reach 0.58 V or more.
     - The regulator covers 0.1 to 0.7 V. Above 0.7 V the drivers' pull-down
       would keep less than 0.92 V of gate drive at DVDD = 1.62 V.
     - The reach in ``nilstar headroom``, with cases just inside and past it.
     - Done in the check. The bias cell must meet the range.
   * - 10
     - In the impedance bench the ideal servos that set VBP and VBC let ngspice
       settle on a second solution with the units starved (0.93 µA) at the
       first point of the DC step and in the AC operating point at tt. The step
       then read a negative resistance, which the bench refused.
     - The bench takes VBP and VBC from the headroom step as fixed sources, and
       its check of every unit's current and drain voltage stays.
     - ``tests/test_impedance.py``.
     - Done. The unit's drain now sits at its cell's V_B.
   * - 11
     - A bias sweep cut between two rows holds only part of the gate sweep,
       and it was read as a whole one.
     - The number of gate steps and the last gate voltage are checked.
     - The case with rows missing in ``tests/test_headroom.py``.
     - Done.
   * - 12
     - Where VSWL rests on its floor, V_B was taken as 0.1 V plus V_SG at the
       target's source voltage. The body effect and the switch's own V_SD move
       V_SG by -(g_mb + g_ds)/g_m per volt of source, so the hand V_B at
       ss_cold stood 7.2 mV above the MSB cell's operating point. The gate
       charge of a step was taken from the target as well.
     - V_B at the floor is solved with that share, and the gate charge runs
       from V_B - DVDD to V_B - VSWL of each cell, on charge sweeps that reach
       0.15 V past both ends.
     - A hand case of V_B at the floor in ``tests/test_headroom.py``, and
       ``tests/test_cells.py`` at ss_cold with its 2 mV tolerance.
     - Done. V_B at ss_cold is 0.859 V. The full-scale charge moved from 3.92
       to 3.90 pC, because the gate swings over the same voltage.
   * - 13
     - The replica switch's saturation was not checked, though its drain sits
       on R_B segments at 0.516 V, above the highest output.
     - Its V_SD - V_dsat with the source at V_B,target is checked at every
       crossing and a design under 50 mV is refused.
     - Cases just past 50 mV in both orders in ``tests/test_headroom.py``.
     - Done. 167 mV at the least.
   * - 14
     - The resize example at 1 µA has twice the R_B segments (k q = 186), and
       16 unit copies into 16 segments reach 0.688 V at the most, below its
       window. The refusal said only that the target lay beyond the overlap.
     - The generator may take as many unit copies as carry 32 µA (16 at 2 µA,
       32 at 1 µA), and a target beyond the overlap names the generator.
     - The generator cases and the resize file in ``tests/test_headroom.py``.
     - Done. With the resistor step's (31, 3, 11) the resize example has
       k q = 341, and its R_B segments are 24.6 µm long. The generator's
       segments are now bounded by area, 6400 µm² in the resistor step's
       allowances (16 of dac10's segments, resistor review row 6), instead of a
       count of 16, so the target is 28 copies into 20 segments, with 59.0 mV
       of overlap after the LSB switch is widened to 1/8 (``nilstar headroom``
       at commit 4bad497).
   * - 15
     - The file asking for 1 V per output was refused for its output
       resistance alone, which hid the closed window of review finding 8.
     - A refusal for the output resistance also names a window that is closed.
     - ``tests/cases/headroom/one_volt.yaml`` in ``tests/test_headroom.py``.
     - Done.
   * - 16
     - From the plan's starting allocation (V_dsat,cas = 0.17 V) the output
       resistance grid's highest V_SD,cs left M_CAS too little V_SD to carry
       I_u at ss_cold at any gate voltage, and that figure's error stopped the
       run instead of marking the point unmet.
     - A grid point whose cascode cannot carry I_u has no resistance and meets
       nothing; a corner where no point is left is refused. Only a refusal for
       the resistance itself also names a closed window.
     - Cases of a starved point, of the requirement just past and of a NaN in
       ``tests/test_headroom.py``, and the widening study from
       ``design/dac10_plan_start.yaml``.
     - Done.

Review of the resistor step
---------------------------

A reviewer who had no part in the resistor step read the requirements and the
change and worked cases with hand calculations, operating points and a Monte Carlo of the
kit's res_high_po. The kit figures, the segment's resistance at nine corners, its
mismatch (0.138 % in 300 segments against 0.137 %), the density of 39.2 µA/µm
before the offset, the order and the R_B chain, the uncalibrated error and the
stack line were found sound. Six cases were found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26 10

   * - No.
     - Case
     - Fix
     - Covered by
     - State
   * - 1
     - The budget had no line for each output's wiring, so OUTP and OUTN always
       read the same. 0.5 Ω in series with R_T is 0.2 % of full scale.
       (major)
     - A wiring line per output, allocated at 0.1 % of R_T (0.244 Ω for
       dac10) until the resistor array is extracted. The allocation stands in
       the rnet item of the open list.
     - A budget with 0.5 Ω on OUTN only, which makes OUTN the worse output, in
       ``tests/test_resistors.py``.
     - Done. The sum is 1.774 % (``nilstar resistors`` at commit 4bad497).
   * - 2
     - The self-heating INL took tc1 at the highest-current corner. The slope
       of the whole segment is tc1 + 2 tc2 (T - 30 °C) over its heads too, and
       the INL is largest at res low, 125 °C: 0.0246 LSB, not 0.020.
     - Every corner is taken with the segment's own d ln R/dT, and the largest
       INL is printed with its corner.
     - Hand cases for dac10 (0.0251 LSB with the offset) and finding 7's three
       segments (0.344 LSB).
     - Done.
   * - 3
     - R_B's density was never checked. An 8-bit design at VREF = 1 V, V_FS =
       0.5 V and 10 µA took (51, 10, 1), whose single R_B segment carries
       107 µA/µm.
     - R_B is held to 100 µA/µm as R_T is, and the refusal names R_B.
     - That 8-bit case, refused naming R_B.
     - Done. dac10's R_B carries 13.2 µA/µm.
   * - 4
     - Nothing bounded the reference current. V_FS = 0.44 V picks k = 83, and
       k = 128 would take AVDD to about 2.99 mA.
     - I_REF and AVDD at the highest-current corner are printed, and a set
       whose full scale, reference and the plan's 0.22 mA of other branches
       exceed the specification's 3 mA is dropped.
     - Cases at 2.99 and 3.01 mA, and dac10's 2.788 mA against a hand calculation.
     - Done. The other branches are the plan's figures until the bias cell
       exists.
   * - 5
     - The loop line read V_B at tt, ss_cold and ff_hot only. The highest V_B,
       0.896 V, is at ss, -40 °C, 1.98 V, res low.
     - The highest V_B of all 81 crossings, through the least r_out I_u of the
       corners where the output resistance is known.
     - A hand case of the loop line in ``tests/test_resistors.py``.
     - Done. 0.148 % instead of 0.143 %.
   * - 6
     - The V_B,target generator was bounded by 750 µm of body length. Its
       28 resize segments then took 1.6 times the area of the whole resistor
       array, and at V_FS = 0.3 V it could take 64 segments.
     - The generator's segments are bounded by 6400 µm² in the same area
       allowances as the ranking (16 of dac10's segments).
     - Cases just inside and past 16 segments in ``tests/test_headroom.py``.
     - Done. The resize target keeps 560/341 VREF, now 28 copies into 20
       segments. The generator's area is still not part of the ranking.

The reviewer also noted that the stack line covers a linear gradient only, and
that both gradients are assumptions: case 4's 3 mV at the array's edge is about
12 mV per mm, which with the stack on one side would make the stack line about
1 %. Both stand in the characterisation note.

The core's budget
-----------------

The plan's third round, before the core, worked the CI budget of the whole block
on two cores. Finding 17 is taken in the step that cut Release 1's part of CI and
finding 16 in the latch step; findings 14, 15 and 18 belong to the bias step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26 10

   * - No.
     - Case
     - Fix
     - Covered by
     - State
   * - 16
     - One buffer drives 78 latch clock inputs and two rows of wire, so its
       insertion delay (0.3 to 0.6 ns) would make the hold time at the pins
       positive with undelayed data, and a bench of one cell without that load
       would pass while the sfdr and settling benches race.
     - Each latch delays its data by two long-channel inverters, and the latch
       bench carries the clock buffer with every clock input and the wire.
     - The latch bench's setup and hold rows at every corner with DVDD at both
       ends, on the extracted cells.
     - Done. Hold is -0.39 to -0.88 ns and setup 0.56 to 1.66 ns on the
       extracted cells (``signoff run`` at commit 8d3b77d). The buffer takes
       0.29 to 0.45 ns there.
   * - 17
     - On two cores the block's benches and faults add up to about 71 minutes
       (63 with the plan's levers) against the 48 left after Release 1's part,
       and Release 1 alone took 32 min 25 s of CI because both designs were built
       three times and pytest ran the headroom step again.
     - Release 1's part is cut: each design is built once per CI run and pytest
       and the sign-off read that build, the simulation cache is keyed on the deck,
       the ngspice version and the kit's model files, a design that the nominal
       process already refuses is refused before the other processes, and the
       copy of the resize example is dropped. The sfdr transient starts from an
       operating point with the latch states set, and each fault is aimed at the
       cheapest row that catches it.
     - Timed clean-clone runs of ``.ci/run`` on two and six cores, recorded in
       ``doc/ci_budget.md``; the static and sfdr benches timed the same way in
       their own steps.
     - Release 1's part takes 15 min 25 s on two cores at commit 24cf35f (it
       was 32 min 25 s), about 3.5 minutes over the 12 the plan allows, most of
       it the headroom step of both designs from nothing (``doc/ci_budget.md``).
       The benches wait for the core.


Code reading of Release 1
-------------------------

A reading of Release 1's code, a second simulation of the unit and resistor
figures with decks written apart from the project, and a new user's run with a
resize the project had not seen found the cases below. Each is repaired with the
test named, or with corrected text where it was a document. Figures that moved
with the start-up settings (row 13) are taken from the runs named in the
characterisation note.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - The missing-model test passed with ngspice off PATH, because it matched
       any simulation error.
     - The test matches ngspice's own message about the unknown subcircuit.
     - ``tests/test_sizing.py::test_failing_simulation_is_an_error``.
   * - 2
     - Five assertions held what the code already guarantees (the unit current
       that ``check_bias`` enforces, two checks that ``size_unit`` makes, the
       summary's pick against a min over the same entries, and an overlap that
       exit status 0 implies).
     - Each now holds an independent figure: I_u from VREF / (k R_B) with R_B
       from the kit's model parameters, the unit's printed size and Monte Carlo
       with its interval against a chi-square figure, and the printed overlap and
       smallest margin of both designs.
     - ``tests/test_impedance.py::test_units_carry_the_current_that_r_b_sets``,
       ``tests/test_mismatch.py::test_unit_measurement_decides_and_agrees_with_the_prediction``,
       ``tests/test_headroom.py::test_overlap_of_the_dac10_plan_by_hand`` and
       ``::test_resize_passes``.
   * - 3
     - The one-volt refusal's pattern also matched the plain refusal, so the
       output-resistance part could be dropped unnoticed.
     - The pattern asks for both parts, the closed window and the output
       resistance at its best V_SD,cs.
     - ``tests/test_headroom.py::test_one_volt_per_output_is_refused_by_the_nominal_check``.
   * - 4
     - The hand σ of the source used the fitted A_VT on both sides, and the VSWL
       floor was checked with a formula the code does not use, in a case where
       the floor never binds.
     - The hand σ takes the kit's 5.856 mV·µm, and the reach code is run on hand
       cases where the floor binds and where the top binds. The dac10 check
       iterates V_B = VSWL + V_SG(V_B) with the body effect.
     - ``tests/test_sizing.py::test_hand_sigma_of_the_source``,
       ``tests/test_headroom.py::test_vswl_floor_binds_by_hand`` and
       ``::test_vswl_top_binds_by_hand``.
   * - 5
     - No cases just past the bounds of ``resistors.evaluate`` (k, segment
       length, ratio, both mismatch shares), ``design.parse`` (supply and
       temperature ranges and their order) or ``corners.load``, and a bad limits
       file might give a traceback.
     - Cases on and beside every bound. A garbled corner table (a repeated name,
       a non-numeric or NaN supply, an unknown resistor corner and others that
       were accepted or crashed) fails with one line naming the file.
     - ``tests/test_resistors.py::test_stack_beside_each_bound`` and the four
       cases after it, ``tests/test_design_file.py::test_cross_check_beside_each_bound``,
       ``tests/test_corners.py::test_garbled_corner_table_fails`` and
       ``::test_command_on_a_bad_limits_file_prints_one_line``. The ratio and
       mismatch cases sit 1e-6 relative to each side, so they cannot tell ``<``
       from ``<=``.
   * - 6
     - A design whose crossings miss a corner of its specification crashed after
       minutes of simulation.
     - Refused before any simulation, naming the corner, and now also for a
       corner at a process the crossings never sweep (sf, fs).
     - ``tests/test_headroom.py::test_a_missed_corner_is_refused_before_simulating``
       and ``::test_a_corner_at_a_process_never_swept_is_refused``.
   * - 7
     - An evaluation that had not settled after its last round was accepted, and
       V_SD,cs was never held to its own bounds.
     - ``refuse()`` refuses an unsettled evaluation, saying whether its values
       take turns, and a V_SD,cs below the M_CS margin or output-resistance bound.
       Note that dac10 at V_FS = 0.506 V takes turns between two targets inside
       a 51.4 mV overlap and is now refused.
     - ``tests/test_headroom.py::test_unsettled_evaluation_is_refused`` and
       ``::test_vsd_cs_just_past_each_bound``.
   * - 8
     - ``devices.sweep`` took a short sweep as whole and reported a NaN as
       outside the sweep.
     - The device and bias sweeps share one check of the row count and the gate
       column and one check of non-finite values.
     - ``tests/test_devices.py::test_sweep_refuses_a_broken_file`` and
       ``::test_numbers_refuses_a_value_that_is_not_a_number``.
   * - 9
     - Documents said more than the code: the resize row of the open list
       claimed an extraction that the test did not run, this review and the
       characterisation note gave figures from before the headroom step and
       credited resize figures to a test that asserted none, and the switch-cap
       study said the switch was not sized.
     - The resize test runs extraction, the figures are rerun and each names the
       run that made it, the resize figures the test now holds are named so, and
       the study takes the sized switch from the build beside the two
       representative ones.
     - ``tests/test_design_names.py::test_second_design_passes_drc_lvs_extraction_and_rebuilt``
       and ``tests/test_headroom.py::test_resize_passes``.
   * - 10
     - The kit's two libraries named ``sky130.lib.spice`` differ for our devices.
     - The characterisation note names the combined library, which the sign-off
       loads, and gives the differences (σ(I)/I 0.437 against 0.466 %, the
       segment 2688.2 against 2626.7 Ω) from a study run on both.
     - ``benches/studies/model_libraries.py``.
   * - 11
     - The column "r_o,cs hand" held M_CS with its drain at V_B, the shorted
       copy's figure, not M_CS at its own V_SD that the hand figure needs.
     - Both are printed and named, 18.53 MΩ at V_SD,cs and 78.95 MΩ at V_B at tt.
     - ``tests/test_impedance.py::test_r_o_cs_columns_hold_their_own_operating_points``
       and ``::test_hand_figure_takes_r_o_cs_at_its_own_v_sd``.
   * - 12
     - The 0.5 LSB claim covered the specification's three corners only, and the
       Table 2 text called the paper's values a constant factor from ours.
     - ``nilstar impedance`` adds the headroom step's tightest crossing and names
       the crossings each line covers (met by 1.23 times there). The second
       simulation's 175 MΩ was not reproduced: our bench gives 157.5 MΩ at the
       headroom step's bias, and 175 MΩ needs V_SD,cs near 0.497 V. The Table 2
       text now gives the paper's spread of Z / 4^N.
     - ``tests/test_impedance.py::test_tightest_crossing_is_the_headroom_steps``.
       ``::test_rout_at_the_tightest_crossing_against_a_second_simulation`` holds
       the schematic within 10 % of 175 MΩ, and its extracted case is a listed
       miss at 10.1 % under.
   * - 13
     - nilstar ran ngspice without the sign-off's start-up settings, so the same
       seed drew other mismatch samples (A_VT 6.159 against 5.953 mV·µm).
     - Every run gets the sign-off's settings in its own start-up file, which a
       file in HOME cannot override, and they enter the cache key. The unit's
       M_CS stays at 5.425/11 µm. The resize example's M_CS came out at L =
       15.5 µm, past the unit layout's 15 µm, so the layout now draws the
       sizing's whole range up to 20 µm.
     - ``tests/test_spice.py::test_every_run_reads_the_sign_off_start_up_settings``,
       ``::test_the_start_up_settings_enter_the_key`` and
       ``tests/test_layout_cells.py::test_every_length_the_sizing_may_pick_can_be_drawn``.
   * - 14
     - A new user met a number written ``2e-6`` refused as text, a font cache
       written under HOME, paths printed two ways with the wrong folder for the
       .mag, a headroom report without its bar or verdict, impedance columns of
       the same name, and no recipe for a new design.
     - The design file reads exponent numbers, caches stay under ``build/``
       from the package itself (and rustup's settings from make), every path is
       printed relative in its own folder, ``headroom`` ends with the 50 mV bar
       and its verdict and exits 1 on a miss, every impedance column names what
       it holds and the 0.1 LSB line is the stretch requirement, and the README
       has a recipe that ``make netlists DESIGN=...`` follows.
     - ``tests/test_design_file.py::test_unit_current_in_exponent_form``,
       ``tests/test_cli.py::test_a_command_leaves_an_empty_home_empty``,
       ``::test_layout_lines_name_each_view_in_its_own_folder``,
       ``::test_an_overlap_just_past_the_bar``,
       ``::test_the_headroom_command_exits_on_its_verdict``,
       ``tests/test_impedance.py::test_every_column_is_named_by_what_it_holds``
       and ``tests/test_design_names.py::test_make_netlists_of_another_design_go_into_its_own_folder``.
   * - 15
     - The open items named ``open:tool:*`` read like the sign-off's 'tool:'
       reasons, and were to be renamed ``open:nilstar:*``.
     - Not renamed, because the case does not hold on inspection. The open list
       is locked, and the sign-off's lock check fails on any row that is not on
       the locked list unless its reason starts with 'tool:', which would then
       say that the sign-off is wrong. A 'tool:' reason starts the reason, not
       the key, so the keys keep the locked names and a comment at the top of
       the list says what they mean. Superseded once the locked list named
       ``open:nilstar:*`` (second reading of the latch step, row 21).
     - ``signoff run signoff/dac10.toml --only lock`` fails with the renamed
       rows and passes with the locked names.


Review of the latch step
------------------------

A reviewer who had no part in the latch step read the plan's sections on ports,
the switch drive and VSWL, findings 10 to 16, the specification's corners and the
issue, then the new netlists and sizing rules. The reviewer ran 23 decks of the
clock buffer with its full load and one cell of each kind on its units, at the
specification's corners and the tightest crossing with DVDD at both ends, and
reported four cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26 10

   * - No.
     - Case
     - Fix
     - Covered by
     - State
   * - 1
     - The MSB and LSB cells' clock-to-gate delays differ by 23 to 53 ps at five
       of the six corner and DVDD pairs, against 20 ps. The LSB cell's rising
       gate is late, because its gate loads (source, drain and body on AVDD) stay
       inverted until the gate nears AVDD - |V_T|, while the switch's channel
       goes once the gate passes V_B - |V_T|. A load matched in charge at one
       crossing cannot match in time once AVDD and DVDD move apart.
     - The loads have source and drain on the cell's common node NB, so they see
       the switch's own gate voltages, and each is W_MSB - W_LSB wide (34.84 µm),
       which makes up the MSB switch's gate area. A schematic run of the latch
       bench at tt, DVDD 1.62 V gave 1.3 ps (51.5 ps before).
     - The latch bench's delay-difference row at every corner and both ends of
       DVDD, on the extracted cells, and
       ``tests/test_headroom.py::test_load_width_by_hand`` and
       ``tests/test_cells.py::test_cell_netlists_carry_the_plan_sizes``.
     - See the latch figures in the characterisation note. The loads add about
       100 fF to the LSB cell's common node (the reviewer's figure), so its V_B
       dips further during its own transition (row 4).
   * - 2
     - Each cell puts more charge into VSWL per edge than its switch's gate
       charge, because the driver's own output node and its crossover current
       return there too (22.6 fC per edge from a driver with no switch). At
       ss, -40 °C with DVDD 1.98 V the MSB cell gives 81 fC against 52 fC, so a
       full-scale step puts about 6.1 pC into 180 pF, 34 mV of ripple, and the
       overlap of the windows falls from 58 to about 34 mV.
     - The headroom step budgets each cell's charge at 1.7 times its switch's
       gate charge, the driver check of ``nilstar size`` and ``build`` measures
       every cell's charge into VSWL at every crossing and both ends of DVDD
       and refuses a full-scale step above the budget, and the VSWL decoupling
       grows to 306 pF in both design files, which keeps the ripple the plan had
       (22.6 mV).
     - ``tests/test_driver.py::test_a_charge_just_over_the_budget_is_refused``,
       ``::test_full_scale_charge_takes_the_largest_step_in_either_order`` and
       ``::test_dac10_gates_cross_inside_the_limit_everywhere``, and
       ``tests/test_headroom.py::test_full_scale_charge_in_both_orders``.
     - Done. The driver check measures 1.54 to 1.81 times the gate charge at
       the crossings of both designs, and 6.36 pC for dac10's largest step
       (ss, -40 °C, 1.62 V, res low, DVDD 1.98 V) against the 6.92 pC budget.
       The bias step must draw at least 306 pF, counted from the kit's C(V) at
       the lowest VSWL (finding 15).
   * - 3
     - The first description of the driver said its gates cross within about
       10 mV of VSWL. The reviewer measured 17 to 26 mV for the MSB cell and
       27 to 39 mV for the LSB cell at tt.
     - The documents quote the bench's and the driver check's figures only.
     - The latch bench's crossing rows and the driver check at every crossing.
     - Done.
   * - 4
     - V_B dips by 58 to 116 mV while a cell's switches hand over, and has no
       limit. At ff, 125 °C, AVDD 1.62 V, res low the LSB cell reaches 0.696 V
       against a window bottom of 0.682 V before any offset or mismatch, so its
       on switch may leave saturation for a moment.
     - Not fixed here. The dip lasts while both switches conduct and does not
       change the current a cell steers, but a switch out of saturation lets
       the output see the common node's capacitance for that moment, which is
       the settling bench's business.
     - The settling bench, which the open list now asks to show it.
     - Open, under ``dac10:spec:settling``.


Second reading of the latch step
--------------------------------

A second reading of the latch step, with probes of its cells and second
simulations written apart from the bench, and a new user's resize of a fresh clone
to an unseen unit current, found the cases below. Rows 1 to 11 are the latch
step's, rows 12 to 20 the resize's and row 21 the open list's. The latch rows
that moved were run again in the whole sign-off at commit 7db36d8, whose figures
the characterisation note gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 26 10

   * - No.
     - Case
     - Fix
     - Covered by
     - State
   * - 1
     - The drawn cells' charge into VSWL was measured nowhere. The driver
       check's schematic devices carried no drain or source junctions, and a
       probe of the MSB cell at ss, -40 °C, AVDD 1.62 V, DVDD 1.98 V gave
       81.4 fC per edge as it stood and 85.2 fC with the drawn diffusion.
     - The latch cells' devices carry the ad, as, pd and ps that the layout
       generator draws, checked against an extraction of each cell. The latch
       bench feeds each cell's VSWL through its own 0 V source, integrates its
       charge after each nominal edge, prints the full-scale step
       63·q_MSB + 15·q_LSB and holds it to the headroom step's budget in the
       new row ``latch_vswl_charge``. With the junctions the driver check gave
       6.59 pC for dac10 and refused dac10_1ua (4.63 pC against 4.59 pC), and
       the bench on the extracted cells gave 108.8 and 111.9 fC per edge, 2.08
       and 2.18 times the gate charge, because the wiring on GP and GN adds
       about 24 fC. The headroom step's allowance for the drivers' own charge
       therefore rose from 1.7 to 2.2 times the gate charge, and the VSWL
       decoupling from 306 to 400 pF in both design files, which keeps the
       ripple where it was.
     - ``tests/test_layout_latch.py::test_drawn_junctions_match_the_extraction_of_the_build``,
       ``::test_junctions_agree_with_a_hand_extraction``,
       ``tests/test_driver.py::test_driver_decks_carry_the_drawn_junctions``,
       ``tests/test_latch_bench.py::test_full_scale_step_just_past_the_budget``
       and the ``latch_vswl_charge`` row at every corner and both ends of DVDD.
     - Done. The row holds at every corner, least at ss_cold with DVDD
       1.98 V, 8.54 pC against 8.95 pC.
   * - 2
     - The crossing and V_B-rise limits were taken from the replica's V_B,
       while a cell's V_B may sit above it by its ``stray_v`` (44.6 mV for the
       MSB cell and 58.5 mV for the LSB cell in dac10).
     - ``gate_limits`` takes the room from the window's top to the worst
       cell's V_B. The driver check's least margin fell from 74.1 to 29.5 mV,
       and to 24.2 mV with the drawn junctions and the new allowance. The
       latch bench's least crossing margin fell from 62 to 18.2 mV (MSB
       cell, ss_cold, DVDD 1.98 V).
     - ``tests/test_driver.py::test_crossing_limit_by_hand`` (with and without
       ``stray_v``), ``::test_crossing_limit_against_a_second_simulation`` and
       the latch bench's crossing and V_B-rise rows.
     - Done.
   * - 3
     - Both measured cells sat at the far end of the bench's clock wire, so the
       delay-difference row could not see the wire's skew (36.2 ps from
       CKNEAR to CK in a probe at tt, DVDD 1.62 V).
     - The wire is four pi sections with the other 75 cells spread along it,
       an MSB cell at the buffer's end and the MSB and LSB cells at the far
       end, and the difference is taken over every pair of them, gate by gate
       and edge by edge. The values file says that the wire is an estimate
       until the core layout exists. The row now misses at every corner
       (67.0 to 71.8 ps), most of it the wire's own skew.
     - ``tests/test_latch_bench.py::test_difference_is_the_larger_gap_over_every_pair``
       and ``::test_delay_and_difference_just_past_their_limits``.
     - Open, as ``dac10:spec:latch_delay_difference``, with the levers (the
       buffer in the middle of the rows, a wider clock wire) for the array
       step's clock wiring.
   * - 4
     - The other 76 clock inputs were bare schematic gates, 3.92 fF each,
       while an extracted cell draws 11.05 fF through its CK pin at ss_cold
       (a second simulation), and the values file's comment compared the
       buffer's delay with whole schematic cells, which does not hold for the
       extracted ones.
     - Each of the other cells carries ``c_clock_wiring`` = 7.13 fF beside its
       gates, the extracted cell's charge less the model's, and the comment
       says so. The delay rows moved from 1.596 and 1.611 ns to 1.760 and 1.775 ns at
       ss_cold with DVDD 1.62 V, and tt with DVDD 1.62 V now misses as well.
     - ``tests/test_latch_bench.py::test_clock_wiring_is_what_the_extracted_cells_draw``,
       which extracts both switch-latch cells with ``signoff extract`` and runs
       the clock-charge deck on them.
     - Open, as ``dac10:spec:latch_delay_msb`` and ``latch_delay_lsb``.
   * - 5
     - The second opinion was compared with a committed log, so a change to
       the bench's own ``meas`` lines left the test green.
     - The test runs the bench deck itself through ``signoff sim`` on the
       schematic at tt, DVDD 1.62 V, and compares each cell, gate and edge with
       the second opinion, the clock buffer's delay to each end of the wire plus
       the cell's delay from a clock ramp of that end's slope, within 20 ps
       (they agree within 14 ps). A swapped gate or data edge moves a figure by
       125 ps or more. The trigger moved back to (DVDD + VSWL)/2 moves the
       delay by about 8 ps, which the comparison cannot see.
     - ``tests/test_latch_bench.py::test_clock_to_gate_delay_agrees_with_buffer_and_cell_apart``
       and ``::test_the_schematic_run_gives_every_figure``.
     - Done for the edges. The trigger's level is a known gap of the test.
   * - 6
     - Hold was searched from one prior state only. At ss_cold with DVDD
       1.62 V a second simulation starting from the corrupting value gave
       -0.563 ns for the MSB cell against the bench's -0.883 ns.
     - Each cell runs eight series, setup and hold for each data edge from
       either prior state, and each figure takes the worse. The schematic run
       at tt shows the two prior states 140 ps apart in hold, and the
       extracted hold at ss_cold, DVDD 1.62 V moved from -0.883 to
       -0.648 ns.
     - ``tests/test_latch_bench.py::test_setup_and_hold_take_the_worse_prior_state``
       and ``::test_the_schematic_run_gives_every_figure``.
     - Done.
   * - 7
     - The measure script printed the delay figures with the bias record
       missing or holding zeros.
     - A missing bias record, or VSWL, VBP, VBC, R_T or the full-scale voltage
       at or below zero, fails every figure.
     - ``tests/test_latch_bench.py::test_a_run_without_its_corners_bias_fails_every_figure``.
     - Done.
   * - 8
     - The driver check's level test read GP low and GN high only.
     - Both gates are read in both states, each within 50 mV of its rail.
     - ``tests/test_driver.py::test_levels_just_either_side_in_both_states``
       and ``::test_a_gate_that_misses_only_holding_a_0_is_refused_with_its_levels``.
     - Done.
   * - 9
     - ``test_dac10_gates_cross_inside_the_limit_everywhere`` asserted what
       the driver check already refuses, so it could not fail on its own.
     - It is replaced by dac10's check rerun with every limit lowered by the
       least margin plus or minus 0.1 mV, and the same about the charge budget.
     - ``tests/test_driver.py::test_dac10_just_either_side_of_its_least_margin``
       and ``::test_dac10_just_either_side_of_its_charge_budget``.
     - Done.
   * - 10
     - The open list quoted 6.30 pC for the full-scale step and the
       characterisation 6.36 pC.
     - 6.36 pC was the driver check's figure at commit ebcc3c0 and 6.30 pC an
       older one. Both now give the figure of commit 7db36d8, 6.59 pC in the driver check (8.54 pC on the extracted cells in the latch bench).
     - The characterisation note and the open list's ``open:cell:bias`` row.
     - Done.
   * - 11
     - The bench's outputs sat at I·R_T, about 8 mV, because each cell had its
       own R_T, while the switches see their lowest V_SD at full scale.
     - Each R_T returns to the voltage that the rest of the array's full-scale
       current puts on it, so the output that takes a cell's current sits at
       the specification's full-scale voltage (0.500 V at the operating point).
     - The latch rows at every corner, and
       ``tests/test_latch_bench.py::test_a_run_without_its_corners_bias_fails_every_figure``
       for a missing full-scale voltage.
     - Done.
   * - 12
     - A design at I_u = 2.5 µA was refused by the supply row without the
       row's name or the unit current that would fit.
     - The refusal names the specification's ``supply_dc`` row and its 3 mA,
       and the largest unit current on the design file's grid at which a k, p
       and q meets every constraint, before any simulation (dac10 at 2.5 µA
       would carry 3.371 mA and is told 2.2 µA). The README says so.
     - ``tests/test_resistors.py::test_a_design_past_the_supply_row_is_told_the_largest_unit_current``
       and ``::test_largest_unit_current_on_its_grid``.
     - Done.
   * - 13
     - A refused rebuild left the previous layouts in ``build/NAME/``, and DRC,
       LVS and extraction then passed on them.
     - ``nilstar build`` first removes what an earlier build wrote into its
       folder (netlists, GDS, .mag, Magic's work folder, the JSON files and the
       latch bench's corner values), and make removes its stamp before it
       builds.
     - ``tests/test_cli.py::test_a_refused_build_removes_the_earlier_build_s_outputs_only``,
       ``::test_a_build_of_an_unreadable_design_removes_the_earlier_build_too``
       and ``tests/test_design_names.py::test_a_refused_build_of_the_default_designs_leaves_no_stamp``.
     - Done.
   * - 14
     - ``make DESIGN=...`` checked the name key only after the whole build.
     - make passes ``--expect-name NAME`` to the build, which refuses a name
       key unlike the file's name before it simulates.
     - ``tests/test_design_names.py::test_make_stops_on_a_name_key_unlike_the_file_s_name_before_simulating``
       and ``tests/test_cli.py::test_a_name_unlike_the_expected_one_is_refused_before_simulating``.
     - Done.
   * - 15
     - The YAML error named ``"<unicode string>"`` instead of the file.
     - The design file's path is in the message and in PyYAML's marks.
     - ``tests/test_design_file.py::test_a_yaml_error_names_the_file``.
     - Done.
   * - 16
     - A design whose temperature or supply range misses a corner of its
       specification was refused without the corner's values.
     - The refusal prints each missed corner's process, temperature, supply
       and resistor corner, and the range the design takes.
     - ``tests/test_headroom.py::test_every_missed_corner_is_named_with_its_values``.
     - Done.
   * - 17
     - A design file without ``specification:`` stopped on a missing
       ``NAME.limits.toml``.
     - Every command says that the key is needed and that it names the
       specification whose corners and limits the design takes.
     - ``tests/test_design_file.py::test_a_design_without_limits_or_the_key_is_told_the_key``
       and ``::test_every_command_refuses_a_design_without_limits_before_simulating``.
     - Done.
   * - 18
     - The README's recipe started from ``dac10_1ua.yaml`` without saying that
       its V_dsat allocations differ from dac10's.
     - The README says that the resize gives the cascode and the switch 0.09 V
       where dac10 gives 0.10 V, and gives the line that starts from
       ``dac10.yaml`` instead.
     - ``tests/test_design_file.py::test_the_readme_starts_a_new_design_from_either_file``,
       which runs both lines of the README.
     - Done.
   * - 19
     - The second pass of rounds printed the same line as the first, the driver
       check was silent for about half of the build, and the build ended
       without its sizes.
     - The passes are labelled, the driver check prints a line as each process
       and temperature ends, and the build ends with the sizes it drew.
     - ``tests/test_cli.py::test_a_build_labels_every_pass_of_rounds``,
       ``::test_a_build_reports_each_group_of_the_driver_check`` and
       ``::test_a_build_ends_with_the_sizes_it_drew``.
     - Done.
   * - 20
     - A refusal left an empty ``--work`` folder behind.
     - The work folder, and any parent the command created, is removed when
       the command leaves it empty.
     - ``tests/test_cli.py::test_a_refusal_removes_the_work_folder_it_created``
       and ``::test_a_refusal_keeps_a_work_folder_it_did_not_create``.
     - Done.
   * - 21
     - The locked open list now holds ``open:nilstar:*`` beside each
       ``open:tool:*`` row, and the project's rows still carried the tool
       names with a comment on what they meant.
     - The rows are renamed ``open:nilstar:*`` with their reasons unchanged,
       and the comment is gone. Row 15 of the code reading of Release 1, which
       kept the old names because the locked list had no others, no longer
       holds.
     - ``signoff run signoff/dac10.toml --only lock``, which passes with the
       new names.
     - Done.
