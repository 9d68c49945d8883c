Design review of the dac10 plan
===============================

The plan was reviewed before any design work, and a second reading of the plan
and the specification added four cases later. We keep each finding here with the
fix now in the design and the test or run that must cover it. The state says
whether that test runs now or which part it waits for.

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
     - M_CAS is sized as an lvt device with V_dsat = 0.17 V at I_u and checked
       against ngspice. The headroom check waits for the headroom module.
   * - 2
     - VBP must reach 0.14 V at ss_cold, and a pfet_01v8 OTA input pair at
       VREF = 0.5 V needs its tail above AVDD there. The VBP load is about 280 pF.
     - blocker
     - lvt input pair of at least 85 µm² per device, VBP range 0.1 to 0.85 V with
       gain at both ends, 25 µA of start-up pull-down, phase margin for the chosen
       driver.
     - The bias bench at every corner: loop error, margins, phase margin, start-up.
     - Waits for the bias cell. The unit's V_SG at ss_cold is printed by
       ``nilstar size`` (1.453 V at I_u, so VBP = 0.167 V).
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
     - Started. Without the switch (``nilstar impedance design/dac10.yaml``,
       nominal I_u) the unit is 207 to 224 MΩ at tt with M_CAS and 88 to 91 MΩ
       with M_CAS shorted, 82 to 86 MΩ shorted at ss_cold. With N·R_T/(4 Z_u)
       that is HD2 near −70 dB and −63 dB before the switch adds its own gain,
       so the fault is still expected to leave sfdr above 58 dB. The sfdr study
       waits for the sfdr bench.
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
     - Waits for the resistors module.
   * - 8
     - The resize example asked for 1 V full scale in a way that reads as 1 V per
       output, which takes the switch out of saturation.
     - minor
     - The example is 0.5 V per output into 490 Ω at 1 µA, and nilstar refuses a
       full scale above V_B - V_dsat,sw.
     - ``nilstar size`` on both files, and a 1 V request that must be refused.
     - Waits for the resize design file and the headroom module.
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
       ss_cold, 0.51 V at tt and 0.25 to 0.26 V at ff_hot (run:
       ``python3 benches/studies/switch_fs_cap.py``). With its gate at VSS the on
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
     - Not built yet, listed under the array cell and the layout rules.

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

