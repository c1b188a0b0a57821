Design review
=============

The rockbed architecture was read by three reviewers before work began, and their
findings DR-1 to DR-10 are in "Design review of the architecture". A second review of the plan later
added three cases, R2-1 to R2-3, and a review of the revised pseudoresistor, reset switch and Rz
added R3-1 to R3-4. This table keeps each finding with the fix that the
project took and the test or run that covers it. Where that test or run does not
exist yet, the row says so and names the row of ``signoff/pending`` that holds it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The combined library has no model for the n-well diode, so any bench that
       places one stops at every corner.
     - serious
     - A project file under ``[spice] include`` sets both junction multipliers from the
       corner parameters ``ps2nw_area_mult`` and ``ps2nw_perim_mult`` and then includes
       the kit's model.
     - ``benches/preamp/well_diode.spice`` sets both multipliers and includes the kit's
       model, listed under ``[spice] include`` of ``signoff/preamp.toml``. Every bench of the
       whole block places one diode per pseudoresistor well from the sizing's planned well
       area and perimeter. ``tests/test_preamp_benches.py``:
       ``test_op_bench_runs_at_tt_with_the_kit_and_the_well_diodes``,
       ``test_op_bench_needs_the_well_diode_file`` and
       ``test_well_diode_takes_the_corner_multipliers``. The spec group of ``signoff run``
       runs every bench with the diodes at every corner on the schematic.
   * - DR-2
     - A short chain of pseudoresistor elements leaks so much at 85 C that f_L and the
       noise row fail at the fast corners.
     - serious
     - The plan sizes the chain length and C2 together at the worst 85 C corner. R2-2
       shows that a long lvt chain does not reach 20 Hz, so the element must change
       (see R2-2).
     - In part. Two elements of W 0.42 um and L 20 um with their gates on ``vdd`` and a
       W 1 um, L 1 um switch give f_L of at most 3.1 Hz and noise of at most 4.2 uVrms on
       the schematic at every corner, supply and temperature of the lock (spec group of
       ``signoff run``), and the R and f_L tables of "Preamplifier OTA sizing report" give
       R of 2e11 ohm or more at 85 C. The rows wait on the layout
       (``preamp:spec:f_low``, ``preamp:spec:noise``).
   * - DR-3
     - Without a reset, the reference-side OTA input takes minutes to hours to reach
       vref after power-up.
     - serious
     - A reset switch across each pseudoresistor, driven by ``rst``, with off leakage
       under 1 % of the chain's conductance at fs 85 C. R2-1 and R2-3 add to it.
     - In part. The switches, the inverter from ``rst`` and the nulling resistor are in the
       schematic. The ``powerup`` bench ramps ``vdd`` in 1 us and in 10 ms with ``rst`` high
       and releases it, and ``make report`` runs it at every corner at 1.08 and 1.32 V,
       -20 and 85 C. ``out`` settles within 1 mV of its final value in 0.01 ms or less
       after release, and at half the points it never leaves that band; the ringing left at
       the end of reset is under 0.002 mV (the power-up table of "Preamplifier OTA sizing
       report"). The reset loop still lacks margin: the ``openloop`` bench gives reset
       margins down to 7.6 degrees at sf, -20 C, 1.08 V, against the 45 degrees asked
       (``rockbed:miss:r2_reset_stability``).
   * - DR-4
     - Tables swept at one width miss the width bins, and a narrow pseudoresistor
       element comes out 3.1 times too resistive.
     - serious
     - A width grid with a point in every bin the designs use, and every lookup at the
       device's own width per finger and L.
     - In part. The full tables hold 10 to 16 widths per finger with at least one in
       every bin (``tests/test_tables.py``, ``test_full_grid_has_a_width_in_every_bin``), and
       every lookup takes the device's own width per finger and L. The leakage per
       micron of a pfet_01v8_lvt at L 20 um differs between W 0.42 and 5 um as a direct
       ngspice run says (``test_leakage_per_micron_differs_with_width_as_ngspice_says``,
       a ratio of 1.85 at tt, 27 C), and table points match direct operating points
       within 1 % (``test_table_points_match_a_direct_operating_point``,
       ``test_full_table_point_at_fs_85_c_matches_a_direct_operating_point``). The 15 %
       prediction check waits on ``rockbed:invariant:prediction``.
   * - DR-5
     - Tables that start at 50 mV of VDS miss the few millivolts at which the elements
       sit, and f_L comes out 7.6 times too low.
     - serious
     - VDS points from 0 to 100 mV and a table of the element itself.
     - In part. The tables have VDS points of 0, 1, 5, 10, 25, 50 and 100 mV, and the
       element table gives current and incremental resistance from -0.3 to 0.3 V with
       millivolt points. Its resistance at +1 and -1 mV matches an AC run of one element
       in ngspice within 1 % at 27 and 85 C
       (``test_element_resistance_at_1_mv_matches_ngspice``). The f_L line of the
       prediction check waits on ``rockbed:invariant:prediction``.
   * - DR-6
     - An element gated on the OTA input puts its gate-to-body capacitance across C2 and
       costs more than 1 dB of gain.
     - serious
     - Every element is gated on the diffusion away from the OTA input, and Cpar is
       derived from a small-signal run of the feedback network.
     - In part. Every element's gate is on ``vdd``, never on an OTA input
       (``tests/test_cells.py``, ``test_block_netlist_holds_both_sides_and_the_inverter``).
       The feedback-network run of ``make size`` derives Cpar from the kit's models on the
       schematic with the element voltage held at +1 and -1 mV, and takes the worse: at
       most 1.04 fF, 0.5 % of C2, at every section, supply and temperature (the Cpar table
       of "Preamplifier OTA sizing report"; ``tests/test_feedback.py``,
       ``test_network_cpar_is_the_planted_capacitance``). The gain rows hold on the
       schematic (39.07 dB at worst) and wait on the layout (``preamp:spec:gain``); Cpar on
       the extracted netlist and the planted case of the layout check wait on the layout
       (``rockbed:check:well_tie``).
   * - DR-7
     - A prediction path that reads gm straight from the tables lets the zeta fault
       pass, and the budgets assumed a gm/ID and MIM spread that the kit does not give.
     - serious
     - One weak-inversion gm function with zeta from the tables, a unit test that the
       prediction path calls it, and budgets with table gm/ID and the kit's MIM spread.
     - In part. ``rockbed.devices.weak_inversion_gm`` is the one function, with the
       thesis case of 5 uA, zeta 1.3 and 26 mV giving 147.93 uS
       (``tests/test_devices.py``, ``test_weak_inversion_gm_of_the_thesis``), and a spy
       shows that the prediction path calls it with zeta from the table
       (``test_prediction_path_calls_the_weak_inversion_function``). The OTA sizing
       takes every gm through it (``tests/test_sizing.py``,
       ``test_operating_point_takes_gm_from_weak_inversion_gm``). ``make
       check-prediction`` holds every predicted gm, current and OTA pole within 15 % of
       ngspice at typical, and the fault ``zeta_dropped`` in ``signoff/preamp.toml``
       makes it fail (15 of 24 figures off, in a run by hand and in the ``signoff
       run`` of CI). f_H is centred with the kit's low and high MIM values (6.4 to 9.5 kHz
       over every point in the sizing report). The f_high rows wait on the whole
       schematic (``preamp:spec:f_high``).
   * - DR-8
     - Noise budgeted honestly at 85 C exceeds 6 uVrms with a load noise factor of 2.2.
     - serious
     - Noise is budgeted at 85 C on every section with the load factor held at 1.4 or
       less. The input pair is drawn at W 160 um and L 2 um a side, which a probe puts
       at 2.6 uVrms for the pair at tt, 27 C.
     - In part. The sizing budgets the pair and load noise at 85 C on every process
       section with table gm and noise, holds the load factor at 1.4 or less and prints
       the breakdown by device in "Preamplifier OTA sizing report". The chosen design
       comes to 4.5 uVrms with the pseudoresistors' 2 uVrms budget, over the 4.2 uVrms
       budget and under the 6 uVrms row, because no candidate that keeps the gain and
       the window also meets the budget. The flicker integral is compared with a
       numerical integral in ``tests/test_sizing.py``. The noise rows wait on the whole
       schematic (``preamp:spec:noise``).
   * - DR-9
     - The common-mode window ignores the cross corners, and a pfet pair has no window
       at 1.08 V.
     - serious
     - The window is computed at every section, supply and temperature with a 3-sigma
       margin, and an empty one is refused. The input pair is nfet_01v8_lvt.
     - In part. The sizing computes the window from the tables at every corner, supply
       and temperature of the lock, 125 C included, with the pair's body effect and a
       3-sigma margin from the kit's threshold mismatch, and refuses an empty one
       (``test_window_refuses_a_load_with_a_huge_vsg``). The common window is 31 mV wide
       (fs, -20 C sets the bottom and sf, -20 C, 1.08 V the top) and ``vref`` is 0.540 V.
       The ``openloop`` bench puts the open-loop gain at 68.3 dB or more at sf and fs at
       every supply and temperature. The gain rows wait on the whole schematic
       (``preamp:spec:gain``).
   * - DR-10
     - Resistance extraction of some 1570 MIM units would take most of the CI time.
     - minor
     - ``parasitics = "c"``, and C1 is 200 units of 0.1 pF, the largest unit that keeps
       C2 = 0.2 pF at two units. Each CI step prints its time.
     - The step times that ``.ci/run`` prints, and the extraction of ``preamp_c1``
       inside ``signoff run signoff/preamp.toml``.

Cases of the second review
--------------------------

These were settled with the shortest runs that show them. The runs are in the study
note "Reset polarity, pseudoresistor f_L and reset stability" and are remade by
``make study``. None of the three parts is built yet, so each case stands as a rule
for the part when it is built, with a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Verdict
     - Rule for the part
     - Covered by
   * - R2-1
     - ``rst`` is active high and the plan drives it from ``resetb`` with no inversion,
       so the switches stay closed on a good supply and the amplifier has no gain. The
       benches miss it because they drive ``rst`` themselves.
     - holds
     - At chip level ``rst`` is the inverse of ``resetb``. It rises at once when
       ``resetb`` falls and falls a delay after ``resetb`` rises. The block's port and
       the benches keep ``rst`` active high.
     - Not yet: a power-up run with the POR driving ``rst`` comes with the POR
       (``rockbed:miss:r2_rst_polarity``).
   * - R2-2
     - A long pfet_01v8_lvt chain is a distributed RC line to its well. At fs 85 C a
       chain of 100 gives f_L of 471 to 542 Hz and at tt 85 C 18.6 to 19.7 Hz, while
       the plan's 1/(2 pi R C2) predicts 21 Hz and 0.85 Hz. Beyond six elements f_L
       stops falling.
     - holds
     - f_L and the pseudoresistor noise are sized from AC and noise runs of the whole
       chain, never from summed resistance. Two pfet_01v8_hvt elements of W 0.55 um and
       L 20 um gave 6.6 to 7.1 Hz at all five sections at 85 C. Their resistance is
       then the junction of the diffusion at the OTA input, which the sizing must table
       with its temperature dependence.
     - Met on the schematic with pfet_01v8_lvt elements held off instead of hvt ones. Two
       elements with their gates on ``vdd`` are sized from the element table, and f_L is
       taken from an AC run of the whole feedback network with the kit's models (``make
       size``), at most 3.2 Hz at 85 C in that run and 3.1 Hz in the ac bench of the whole
       block at every corner, supply and temperature. The table's f_L is held against the
       network run at fs and tt, 85 C (``tests/test_feedback.py``,
       ``test_table_f_low_agrees_with_the_network_run_when_hot``). The f_low rows wait on
       the layout.
   * - R2-3
     - With gm2 of 36 to 48 uS against gm1 of 60 uS and Cc of 11 pF, the Miller loop has
       a pair of right-half-plane poles in reset. The small-signal model gave phase
       margins of -18.0 and -6.8 degrees with 22.8 pF on ``out``, while normal operation
       keeps about 90 degrees.
     - holds
     - A nulling resistor in series with Cc, of 2/gm2 to 6/gm2, sized with C1 as the
       reset load (83.3 kohm gave 82.9 and 84.9 degrees at both gm2). Reset-mode phase
       margin is held at every corner.
     - Not met. A native nulling resistor biased from a replica of the second stage is in
       the OTA, and its size is chosen on the ``openloop`` bench at four points. The
       worst reset margin over all 63 points of the lock is 7.6 degrees with the chosen
       switch (sf, -20 C, 1.08 V), and 12.7, 15.7 and 12.6 degrees at the four search points
       in three recorded attempts (a W 5 um and a W 10 um switch, and the
       second stage at twice its current), each with Rz searched again (the reset-loop
       attempts table of "Preamplifier OTA sizing report"). Normal-mode margin stays above
       90 degrees. Listed as ``rockbed:miss:r2_reset_stability``.

Cases of the review of the revised pseudoresistor, reset switch and Rz
----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - At fs, 85 C and 1.08 V the open switch's gate is only 0.48 V above its channel, and
       a short switch leaks enough to lift f_L to 264 Hz.
     - serious
     - The switch is sized from its own off table at 1.08 V, fs and ff, 85 C, and its
       channel is counted in R.
     - The element table doubles as the switch's off and on table (gate offset from -0.7 to
       0.8 V). The sizing takes the lowest on-resistance among switches off by 3e11 ohm at
       1.08 V, fs and ff, 85 C, and chooses W 1 um, L 1 um (5.1e11 ohm). The switch's
       channel is in R in the table and in the network run, and the f_low rows hold on the
       schematic at 1.08 V, 85 C (3.1 Hz at worst). ``tests/test_feedback.py``:
       ``test_switch_off_is_read_at_the_low_supply_and_on_at_minus_vref``,
       ``test_switch_just_under_the_off_limit_is_refused``.
   * - R3-2
     - The reset-loop margin assumed an ideal switch. With a long switch of 575 kohm at
       sf, -20 C the margin falls to 18 to 21 degrees at Rz = 2/gm2.
     - serious
     - The switch and Rz are sized together in a reset-loop AC run with the switch's model
       and C1 on the input, at sf, -20 C and the lowest vref, and held at 45 degrees.
     - Built, not met. Rz is chosen on the ``openloop`` bench (switch model, C1 on the input)
       at sf, -20 C, 1.08 V and three other points, and ``make report`` tables both margins
       at every corner, supply and temperature. The reset margin is under 45 degrees at
       many points (``rockbed:miss:r2_reset_stability``).
   * - R3-3
     - Rz with its gate on a rail does not track 1/gm2; its resistance spreads by 80 over
       supply.
     - serious
     - Rz's gate is biased from a diode-connected replica carrying a copy of the
       second-stage current.
     - Built. Rz is an nfet_03v3_nvt in triode between ``first_out`` and Cc, whose gate
       comes from a native diode fed from a pfet diode at the second stage's current
       density. Rz gm2 still spreads with the native's body bias, which follows
       ``first_out``, and the loop model takes Rz at zero body bias, so it reads Rz up to
       about a third low at fs. The report tables Rz gm2 at every corner.
   * - R3-4
     - At 125 C the junction of the diffusion at the OTA input sits across C2 whatever N
       is, and a large switch diffusion there lifts f_L to 149 to 245 Hz.
     - minor
     - The element at the input and the switch share one minimum diffusion, and the 125 C
       stretch row is reported as missed unless C2 grows.
     - The first element has no diffusion of its own at the input in ``cells/preamp.spice``
       and the switch carries it. The stretch row f_low_125c is missed on the schematic,
       31 to 57 Hz, printed by ``signoff run``.
