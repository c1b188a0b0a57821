Design review
=============

The rockbed architecture was read by three reviewers before work began, and their
findings DR-1 to DR-10 are in "Design review of the architecture". A second review of the plan later
added three cases, R2-1 to R2-3, a review of the revised pseudoresistor, reset switch and Rz
added R3-1 to R3-4, and a review of the reset through the pseudoresistor gates and the supply
rejection at 1.08 V added R4-1 to R4-3, and a review of the well study, the 125 C corner and the compact floorplan added R5-1 to R5-5.
This table keeps each finding with the fix that the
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
       runs every bench with the diodes at every corner on the schematic. The drawn cells tie
       each pseudoresistor well to its driven port, and ``make check-layout`` fails a well on any
       other net, an open tie or a miscount (``tests/test_check_layout.py``,
       ``test_open_well_tie_fails``, ``test_well_on_vdd_fails``); the fault
       ``well_to_vdd`` is caught by LVS in the ``signoff run`` of CI. The layout plan works out
       each well's area and perimeter as the cells draw it, the sizing hands those to the
       benches' diodes, and ``tests/test_well_plan.py`` holds the plan to the merged n-well of
       the drawn GDS within 1 % over chains of 2 to 4 elements, three switch widths and odd and
       even replica counts. Each well's node is the one that "n-well diodes of the
       pseudoresistors" chose from runs of the whole block.
   * - DR-2
     - A short chain of pseudoresistor elements leaks so much at 85 C that f_L and the
       noise row fail at the fast corners.
     - serious
     - The plan sizes the chain length and C2 together at the worst 85 C corner. R2-2
       shows that a long lvt chain does not reach 20 Hz, so the element must change
       (see R2-2).
     - Two elements of W 0.42 um and L 20 um with their gates on ``vdd`` in normal
       operation, and no switch on the feedback side, give f_L of at most 1.07 Hz and noise of
       at most 3.74 uVrms on the schematic at every corner, supply and temperature of the lock
       (spec group of ``signoff run``), and the R and f_L tables of "Preamplifier OTA sizing
       report" give R of 7.9e11 ohm or more at 85 C. On the extracted block, in ``signoff run signoff/preamp.toml`` on the extracted block,
       f_L is 0.96 Hz at most and noise 3.74 uVrms at most at every point, and all 40 samples
       hold both rows.
   * - DR-3
     - Without a reset, the reference-side OTA input takes minutes to hours to reach
       vref after power-up.
     - serious
     - A reset switch across each pseudoresistor, driven by ``rst``, with off leakage
       under 1 % of the chain's conductance at fs 85 C. R2-1 and R2-3 add to it.
     - In part. The reset is drawn: the feedback chain's gates take a replica-biased level while
       ``rst`` is high, and a switch brings ``inp`` to ``vref`` (R4-1, R4-2). The ``powerup``
       bench starts from a DC point at 0.3 V of ``vdd`` with both OTA inputs at 0 V, ramps
       ``vdd`` in 1 us and in 10 ms with ``rst`` high, and releases it 2 ms later. Sign-off runs it
       on the extracted block at every corner, supply and temperature of the lock in the
       project's own rows ``powerup_error`` and ``powerup_reset`` (R5-3). In ``signoff run
       signoff/preamp.toml``, ``out`` is within 8.12 mV of its normal-mode operating point 1 ms
       after release (fs, 85 C, 1.32 V, against 10 mV) and within 0.15 mV of its reset-mode level
       at release (ss, 27 C, 1.08 V, against 1 mV). The polarity of ``rst`` at chip level waits
       on the POR (R2-1, ``rockbed:design_review``).
   * - DR-4
     - Tables swept at one width miss the width bins, and a narrow pseudoresistor
       element comes out 3.1 times too resistive.
     - serious
     - A width grid with a point in every bin the designs use, and every lookup at the
       device's own width per finger and L.
     - The full tables hold 10 to 16 widths per finger with at least one in
       every bin (``tests/test_tables.py``, ``test_full_grid_has_a_width_in_every_bin``), and
       every lookup takes the device's own width per finger and L. The leakage per
       micron of a pfet_01v8_lvt at L 20 um differs between W 0.42 and 5 um as a direct
       ngspice run says (``test_leakage_per_micron_differs_with_width_as_ngspice_says``,
       a ratio of 1.85 at tt, 27 C), and table points match direct operating points
       within 1 % (``test_table_points_match_a_direct_operating_point``,
       ``test_full_table_point_at_fs_85_c_matches_a_direct_operating_point``). The 15 %
       prediction check now holds f_L of the whole block, from the element table at its
       operating point, C2 and the input junction, within 15 % of an ngspice AC run of the
       schematic at tt, 27 C, 1.2 V (3.62 %), and the chain's resistance in normal operation
       (2.09 %) and in reset (4.14 %), in ``make check-prediction`` of ``make all``
       (``tests/test_check_prediction.py``).
   * - DR-5
     - Tables that start at 50 mV of VDS miss the few millivolts at which the elements
       sit, and f_L comes out 7.6 times too low.
     - serious
     - VDS points from 0 to 100 mV and a table of the element itself.
     - The tables have VDS points of 0, 1, 5, 10, 25, 50 and 100 mV, and the
       element table gives current and incremental resistance from -0.3 to 0.3 V with
       millivolt points. Its resistance at +1 and -1 mV matches an AC run of one element
       in ngspice within 1 % at 27 and 85 C
       (``test_element_resistance_at_1_mv_matches_ngspice``). ``make check-prediction``
       holds f_L of the whole block within 15 % of ngspice at typical (DR-4).
   * - DR-6
     - An element gated on the OTA input puts its gate-to-body capacitance across C2 and
       costs more than 1 dB of gain.
     - serious
     - Every element is gated on the diffusion away from the OTA input, and Cpar is
       derived from a small-signal run of the feedback network.
     - Every element's gate is on ``vpr`` (``vdd`` in normal operation), never on an
       OTA input (``tests/test_cells.py``,
       ``test_block_netlist_holds_both_sides_the_reset_and_the_inverter``). The
       feedback-network run of ``make size`` derives Cpar from the kit's models on the
       schematic with the element voltage held at +1 and -1 mV, and takes the worse: at
       most 0.84 fF, 0.4 % of C2, at every section, supply and temperature (the Cpar table
       of "Preamplifier OTA sizing report"; ``tests/test_feedback.py``,
       ``test_network_cpar_is_the_planted_capacitance``). The gain rows hold on the
       schematic (39.95 to 40.05 dB) and on the extracted block (40.04 to 40.14 dB at every
       point, 40.115 to 40.135 dB on the 40 samples, ``signoff run signoff/preamp.toml`` on the extracted block). In the
       drawn chain cells both gates sit on a poly bar labelled ``vpr``, and ``make check-layout``
       fails a gate in a pseudoresistor well whose poly is on an OTA input
       (``tests/test_check_layout.py``, ``test_pseudo_gate_on_input_fails``), which
       ``make check-layout`` also runs on the whole block. On the extracted block Cpar is 10.2 fF
       at most, 5.1 % of C2 and over the 2 % of the fix, almost all of it the C2 array's own
       plate-to-plate wiring capacitance as Magic extracts it (the extraction section of
       "Preamplifier OTA sizing report"; ``rockbed:miss:cpar_extracted``). C1's units carry the
       same, and the gain rows hold.
   * - DR-7
     - A prediction path that reads gm straight from the tables lets the zeta fault
       pass, and the budgets assumed a gm/ID and MIM spread that the kit does not give.
     - serious
     - One weak-inversion gm function with zeta from the tables, a unit test that the
       prediction path calls it, and budgets with table gm/ID and the kit's MIM spread.
     - ``rockbed.devices.weak_inversion_gm`` is the one function, with the
       thesis case of 5 uA, zeta 1.3 and 26 mV giving 147.93 uS
       (``tests/test_devices.py``, ``test_weak_inversion_gm_of_the_thesis``), and a spy
       shows that the prediction path calls it with zeta from the table
       (``test_prediction_path_calls_the_weak_inversion_function``). The OTA sizing
       takes every gm through it (``tests/test_sizing.py``,
       ``test_operating_point_takes_gm_from_weak_inversion_gm``). ``make
       check-prediction`` holds every predicted gm, current and OTA pole within 15 % of
       ngspice at typical, and the fault ``zeta_dropped`` in ``signoff/preamp.toml``
       makes it fail (15 of 27 figures off, in a run of the patched copy and in the
       ``signoff run`` of CI). f_H is centred with the kit's low and high MIM values (6.0 to 9.6 kHz
       over every point and MIM value in the sizing report). On the extracted block f_H is 5.77
       to 8.95 kHz at every point and 7.13 to 7.36 kHz on the 40 samples (``signoff run signoff/preamp.toml`` on the extracted block).
   * - DR-8
     - Noise budgeted honestly at 85 C exceeds 6 uVrms with a load noise factor of 2.2.
     - serious
     - Noise is budgeted at 85 C on every section with the load factor held at 1.7 or
       less, which R4-3 needs for a wide mirror load. The input pair is drawn at W 160 um and L 2 um a side, which a probe puts
       at 2.6 uVrms for the pair at tt, 27 C.
     - The sizing budgets the pair and load noise at 85 C on every process
       section with table gm and noise, holds the load factor at 1.7 or less (1.63 at
       worst) and prints the breakdown by device in "Preamplifier OTA sizing report". The
       chosen design comes to 4.16 uVrms at worst with the pseudoresistors' 2 uVrms budget,
       inside the 4.2 uVrms budget, and the noise rows give 3.74 uVrms at most on the
       schematic. The flicker integral is compared with a
       numerical integral in ``tests/test_sizing.py``. On the extracted block the noise rows
       hold at 3.74 uVrms at most over every point and 3.17 uVrms on the samples (``signoff run signoff/preamp.toml`` on the extracted block).
   * - DR-9
     - The common-mode window ignores the cross corners, and a pfet pair has no window
       at 1.08 V.
     - serious
     - The window is computed at every section, supply and temperature with a 3-sigma
       margin, and an empty one is refused. The input pair is nfet_01v8_lvt.
     - The sizing computes the window from the tables at every corner, supply
       and temperature of the lock, 125 C included, with the pair's body effect and a
       3-sigma margin from the kit's threshold mismatch, and refuses an empty one
       (``test_window_refuses_a_load_with_a_huge_vsg``). The common window is 0.540 to
       0.700 V (fs, -20 C, 1.08 V sets the bottom and sf, -20 C, 1.08 V the top) and ``vref``
       is its centre, 0.620 V. The ``openloop`` bench puts the open-loop gain at 75.5 dB or
       more at every corner, supply and temperature. The gain rows hold on the extracted block
       (DR-6).
   * - DR-10
     - Resistance extraction of some 1570 MIM units would take most of the CI time.
     - minor
     - ``parasitics = "c"``, and C1 is about 200 units of 0.1 pF (204 after the gain
       centring), the largest unit that keeps C2 = 0.2 pF at two units. Each CI step prints
       its time.
     - The step times that ``.ci/run`` prints, and the extraction of the whole block (703
       devices, 6609 fF of wiring, two C1 arrays of 204 units and 62 dummies each) inside
       ``signoff run signoff/preamp.toml``, whose DRC, LVS and extraction take under 20 s and
       whose whole run, faults included, took 2 min 54 s on this machine.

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
       ``resetb`` falls and falls after ``resetb`` rises, no sooner than 2 ms after ``vdd``
       reaches its final value, as in the ``powerup`` bench. A shorter reset was seen to
       leave ``out`` at a rail, where the held-off chain keeps it. The block's port and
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
       ``test_table_f_low_agrees_with_the_network_run_when_hot``). The f_low rows hold on the
       extracted block, 0.96 Hz at most (``signoff run signoff/preamp.toml`` on the extracted block).
   * - R2-3
     - With gm2 of 36 to 48 uS against gm1 of 60 uS and Cc of 11 pF, the Miller loop has
       a pair of right-half-plane poles in reset. The small-signal model gave phase
       margins of -18.0 and -6.8 degrees with 22.8 pF on ``out``, while normal operation
       keeps about 90 degrees.
     - holds
     - A nulling resistor in series with Cc, of 2/gm2 to 6/gm2, sized with C1 as the
       reset load (83.3 kohm gave 82.9 and 84.9 degrees at both gm2). Reset-mode phase
       margin is held at every corner.
     - Met on the schematic by a different fix. The closed switch across the feedback
       pseudoresistor is gone (R4-1): in reset the feedback chain itself sits at 0.35 to 0.72
       Gohm, which puts the doublet far below the crossing, and the ``openloop`` bench gives
       72.0 degrees or more in reset and 87.8 or more in normal operation at all 63 points
       without a nulling resistor (``make size`` runs the bench at every binding point and keeps
       Rz only where it is needed; the margin table of "Preamplifier OTA sizing report"). The
       loop model gives 72.0 and 88.1 degrees at worst (``tests/test_sizing.py``,
       ``test_openloop_bench_agrees_with_the_model_at_typical``).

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
     - The feedback side has no switch any more. The reference side's switch is sized from the
       element table, which doubles as its off and on table: open at 1.08 V, fs and ff, 85 C,
       with its threshold three sigma to its disadvantage, it must leave the reference side at
       6e10 ohm or more, the noise limit. W 1 um and L 1.5 um is chosen (6.7e10 ohm; the
       switch table of "Preamplifier OTA sizing report"). The f_low and noise rows hold on the
       schematic at 1.08 V, 85 C (1.07 Hz and 3.74 uVrms at worst). ``tests/test_feedback.py``:
       ``test_switch_just_under_the_noise_limit_is_refused``,
       ``test_reference_side_r_agrees_with_ngspice_when_hot``.
   * - R3-2
     - The reset-loop margin assumed an ideal switch. With a long switch of 575 kohm at
       sf, -20 C the margin falls to 18 to 21 degrees at Rz = 2/gm2.
     - serious
     - The switch and Rz are sized together in a reset-loop AC run with the switch's model
       and C1 on the input, at sf, -20 C and the lowest vref, and held at 45 degrees.
     - Superseded by R4-1: no switch sits in the loop. The ``openloop`` bench closes the reset
       loop through the feedback chain with its gates on the replica, C2 beside it and C1 on the
       input, at every corner, supply and temperature, and holds 45 degrees with 27 to spare
       (R2-3). ``tests/test_openloop_bench.py``:
       ``test_kit_reset_chain_matches_its_resistance``.
   * - R3-3
     - Rz with its gate on a rail does not track 1/gm2; its resistance spreads by 80 over
       supply.
     - serious
     - Rz's gate is biased from a diode-connected replica carrying a copy of the
       second-stage current.
     - Not built in this design. The ``openloop`` bench needs no nulling resistor with the new
       reset (R2-3), so the sizing leaves Rz and its replica out. The generator still renders
       them where a sizing keeps Rz (``tests/test_cells.py``,
       ``test_ota_netlist_has_every_finger_of_the_sizing``).
   * - R3-4
     - At 125 C the junction of the diffusion at the OTA input sits across C2 whatever N
       is, and a large switch diffusion there lifts f_L to 149 to 245 Hz.
     - minor
     - The element at the input and the switch share one minimum diffusion, and the 125 C
       stretch row is reported as missed unless C2 grows.
     - On the reference side the switch carries the input diffusion, and on the feedback side,
       which has no switch now, the first element has one minimum diffusion there. The drawn
       chain ends at ``input`` in a contacted diffusion of 0.265 um by 0.42 um, the least that
       licon.5a allows, and its inner node is 0.21 um long and uncontacted
       (``tests/test_feedback_layout.py``,
       ``test_chain_input_diffusion_is_the_least_a_contact_allows``). The stretch
       row f_low_125c is missed on the extracted block, 17.7 to 23.1 Hz with 17 of 21 points
       over 20 Hz, printed by ``signoff run`` (``rockbed:miss:stretch_rows``).

Cases of the review of the reset through the pseudoresistor gates and the rejection at 1.08 V
---------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - With ``rst`` low and ``vpr`` on ``vdd``, a replica with its sources and well on ``vref``
       forward-biases its drains into ``vref`` and draws microamps from ``vdd``.
     - serious
     - An nfet passes the replica's gate to ``vpr`` only in reset, a pfet holds ``vpr`` on
       ``vdd`` otherwise, and in normal operation the sink is switched off and the replica's
       gate is tied to ``vref``.
     - The cell ``preamp_reset`` (``tests/test_cells.py``,
       ``test_reset_cell_holds_the_replica_sink_and_switches``). The ``op`` bench prints the
       current drawn from ``vref`` (``ivref_na``): 0.02 nA at most over every corner, supply and
       temperature on the schematic, and the supply-current rows hold on the extracted block at
       8.50 uA at most, 1.32 V and 85 C included, and 8.49 uA on the samples (``signoff run signoff/preamp.toml`` on the extracted block). In reset the replica's gate
       stays below ``vref`` up to 85 C and at 125 C (0.61 V against 0.62 V at fs, the reset
       table of "Preamplifier OTA sizing report").
   * - R4-2
     - The reference input ``inp`` has no loop around it, and through a replica-level chain
       it takes hundreds of milliseconds to reach ``vref`` from 0 V.
     - serious
     - A pfet_01v8_lvt switch from ``inp`` to ``vref`` in the reference chain's well, sized
       to settle 25 pF within 1 ms at sf, -20 C with three sigma of threshold mismatch, to
       keep the reference side at 6e10 ohm when open at 1.08 V, fs and ff, 85 C, and with the
       least gate area of those, because its channel charge is what the release of ``rst``
       puts on ``out``.
     - W 1 um, L 1.5 um: 0.81 ms predicted by the settling estimate, which
       ``tests/test_feedback.py``, ``test_switch_settling_agrees_with_an_ngspice_transient``
       holds within 20 % of an ngspice transient for a W 5 um, L 0.7 um switch at a ``vref`` of
       0.54 V (not the chosen switch). On the extracted block the ``powerup`` rows hold at
       every point of the lock (DR-3): the release puts at most 8.0 mV on ``out`` (fs, 85 C,
       1.32 V, in the power-up table of "Preamplifier OTA sizing report"), and the error 1 ms
       after release is 8.12 mV at most.
   * - R4-3
     - The PSRR miss at sf, -20 C, 1.08 V was laid on the tail, while the slow pfet mirror
       squeezes the input pair; the tail in weak inversion lowers PSRR further.
     - serious
     - The sizing predicts PSRR at 100 Hz and CMRR at 1 kHz of the whole block from its
       small-signal model at every corner, supply and temperature, holds PSRR at 60 dB and
       aims CMRR at 60 dB, and widens the mirror load first (W 50 um, L 12 um, 6 fingers, with
       the second stage at the same W and L). The tail keeps L 12 um.
     - The psrr rows hold on the schematic at every point (63.6 dB at worst, sf, -20 C,
       1.08 V) and on the 40 samples (76.7 dB at least), and on the extracted block (64.3 dB at
       worst at the same point, 76.9 dB on the samples, ``signoff run signoff/preamp.toml`` on the extracted block); the stretch row cmrr is met
       there too (67.3 dB at worst). The rejection table of "Preamplifier OTA sizing report" puts the prediction beside
       both benches at every point. ``tests/test_sizing.py``: ``test_psrr_bench_agrees_with_the_model``
       (sf, -20 C, 1.08 V), ``test_rejection_matches_the_hand_calculation_on_a_tiny_ota``,
       ``test_a_leakier_mirror_predicts_less_rejection``,
       ``test_search_takes_the_load_just_over_the_psrr_target``. The CMRR prediction is 18 dB
       under to 29 dB over the bench, so it only ranks loads (``rockbed:miss:cmrr_prediction``).

Cases of the review of the well study, the 125 C corner and the compact floorplan
-----------------------------------------------------------------------------------

Row R5-2 of that review is taken up with the compact floorplan and is not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The feedback chain's input element as nfet_01v8_lvt or nfet_03v3_nvt with its gate and
       body on ``vss``: its n+ diffusion leaks into the substrate far more than its channel
       conducts, so the DC loop opens and the gain falls to -46 dB (lvt) or -27 dB (native).
     - serious
     - Recorded as an analysed and rejected attempt at the 125 C stretch row, run as the
       review ran it, beside C2 of three units and the minimum input diffusion.
     - The attempt table of "n-well diodes of the pseudoresistors" (section "f_L at 125 C"),
       made by ``make study-wells``: with the first element as nfet_01v8_lvt, W 0.42 um and
       L 20 um, gate and body on ``vss``, the whole schematic has no -3 dB point at any of the
       21 points at 125 C, the output sits 456 to 698 mV above ``vref``, and the noise and PSRR
       rows fail at 85 C. The native was not run. The f_low_125c row stays open
       (``rockbed:miss:stretch_rows``). ``tests/test_well_study.py``,
       ``test_substrate_facing_element_is_an_nfet_on_vss``.
   * - R5-3
     - The power-up settling was measured against ``out`` at the end of the run. After the
       release of ``rst``, ``out`` decays with f_L (57 s at tt, 27 C), so on the extracted block
       at tt, 27 C, 1.2 V a 2.70 mV step read as settled in 0.022 ms.
     - serious
     - The bench finds the normal-mode and the reset-mode DC operating points in its own deck
       (``op`` with ``rst`` low, then high). It prints the error of ``out`` 1 ms after release
       against the normal-mode point, the distance of ``out`` at release from the reset-mode
       level and the step 0.1 ms after release, and sign-off holds the first two to 10 mV and
       1 mV at every corner, supply and temperature. The charge injection was left as it is,
       because the error holds.
     - The rows ``powerup_error`` and ``powerup_reset`` of ``signoff/preamp.toml`` on the
       extracted block, in ``signoff run signoff/preamp.toml``: 8.12 mV at worst (fs, 85 C,
       1.32 V) and 0.15 mV at worst (ss, 27 C, 1.08 V). At the review's point, tt, 27 C,
       1.2 V, the error is 2.67 mV, beside the review's 2.70 mV step. The power-up table of
       "Preamplifier OTA sizing report" (``make report``, extracted block, 1.08 and 1.32 V,
       -20 and 85 C). ``tests/test_preamp_benches.py`` on a behavioural stand-in:
       ``test_powerup_reset_step_and_error_by_hand``,
       ``test_powerup_rows_take_the_larger_magnitude_in_either_order``,
       ``test_powerup_kick_just_over_ten_millivolts_at_one_millisecond_reads_over`` and
       ``test_powerup_without_the_ota_inputs_is_voided``.
   * - R5-4
     - An extracted power-up run at hh, 85 C, 1.32 V took 517 s of analysis for 82,895 time
       points, 74 % of them in the first 2 ms of the slow ramp with ``vdd`` under 0.27 V, and
       the 1 us step cap forced 34,000 of them.
     - serious
     - The ramp starts from a DC point at 0.3 V with both OTA inputs held at 0 V by ``.ic``,
       and the deck reads the inputs back at 0 s and fails if they are not there. The step cap
       is 10 us, with breakpoints every 1 us over the fast ramp and from 0.5 ms before each
       release to 0.15 ms after it. In a trial of that deck at fs, 85 C, 1.32 V the slow ramp
       still spent 161 s near 0.5 V of ``vdd``, rejecting 8,136 of 35,382 steps on Newton's
       1 uV voltage tolerance, so the deck sets that tolerance to 10 uV.
     - The 63 extracted runs of the ``powerup`` bench took 50 s on 8 cores in a ``signoff sim``
       run of every corner, supply and temperature, the longest 15 s; the step time of
       ``signoff-preamp`` in ``.ci/run`` shows the whole. Two single runs of the deck that
       ``signoff sim`` wrote, changed in one setting: at ff, 85 C, 1.32 V a 1 us cap over the
       whole run gave an error of 6.481 mV against 6.499 mV with the bench's settings, and at fs,
       85 C, 1.32 V the 1 uV tolerance gave 8.1248 mV against 8.1228 mV, in 227 s of run time
       against a few seconds. ``tests/test_preamp_benches.py``,
       ``test_powerup_breakpoints_sit_around_the_fast_ramp_and_each_release``.
   * - R5-5
     - The least input diffusion that the rules allow (0.42 um by 0.265 um, against 0.29 um in
       the schematic) lowers f_L at 125 C by about 5 % only.
     - minor
     - The bound is stated, and the attempt is also combined with C2 of three units.
     - The same attempt table: the worst f_L at 125 C over every corner and supply of the lock
       goes from 25.7 Hz to 24.4 Hz on the schematic with the minimum input diffusion alone,
       and to 16.3 Hz with C2 of three units and C1 of 306 units a side, which holds every
       binding row at 85 C on the schematic. The drawn chain cells already use the minimum
       diffusion. C2 stays at two units, because the third costs about 13,400 um2 of array
       against the 0.06 mm2 stretch row (the same section). ``tests/test_well_study.py``,
       ``test_minimum_diffusion_cuts_only_the_input_drain`` and
       ``test_c2_of_three_units_keeps_the_count_ratio``.
