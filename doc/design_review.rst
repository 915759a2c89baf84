Design review table
===================

The plan of the first release went through two design reviews before any part was drawn. The first found R1 to R11, and the second, a reading of the plan and the specification without simulation, found R12 and R13. R14 was found while the differential pair's testbench was written (release step 3), and R15 when the buffer was first extracted (release step 4). R16 to R20 come from a review of the plan for release steps 5 and 6, which ran short kit-model decks, some on the extracted buffer, string and array wired into a section without top-level wiring. Each finding is kept here with the test or run that covers it. A finding is covered only when that test or run exists and passes in CI. Until then it is open, and the part that will cover it is named.

The figures quoted for R3 and R11 come from the string testbench (``xschem/string_tb.sch``) on the extracted string cells at the six corners, in ``signoff run signoff/primitives.toml`` as run by ``.ci/run`` for the commit that added the string (release step 1). ``build/signoff/primitives/spec/values.csv`` holds every value of that run. The figures quoted for R1 to R4 as sizing figures come from ``make prototype`` (``prototype/sizing.py``) in the commit that added the sizing (release step 2), and ``prototype/sizing.json`` and ``doc/sizing.rst`` hold every value of that run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 25 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A single folded-cascode stage drives C1 through about 1/gm, which lowers Q by 21 to 30 % at the available current.
     - high
     - The buffer has a source follower inside its unity-gain loop, and the sizing script models it from kit-model runs.
     - Tune testbench on the schematic at typ_cold and slow_hot, against the sizing prediction within 1 % of Q. For the sizing, ``tests/test_section_study.py`` runs a study deck of both halves with kit strings, kit capacitors and a single-pole buffer at the sizing's loop bandwidth, gain and output resistance at typ_cold, slow_hot and fast_cold, and holds the sizing's VC within 20 mV and its Q within 1 %. The sizing also runs the section with the transistor-level first-cut buffer at typ_cold.
     - Partly covered. The study deck test passes in CI. The sizing's first cut, which now has the drawn buffer's unit devices, has a loop bandwidth of 44.2 to 44.5 MHz, 70.8 to 71.9 degrees of phase margin and 82 to 83 Ohm of output impedance at f0 over the six corners, and the section with it reads Q = 1.2270 (+0.09 %) at typ_cold (``make prototype``). The drawn buffer is a signed-off cell (release step 4). Its testbench on the extracted cell with the section's load gives 31.2 to 31.7 MHz, 63.5 to 65.0 degrees and 95 to 98 Ohm at f0 over the six corners, and every buffer row holds (``.ci/run`` in a clean clone of commit 2e480f1). The extracted buffer is slower than the sizing's schematic first cut, and on the sizing's single-pole model at typ_cold the difference raises Q by 1.22 % (44.2 against 31.5 MHz), so the section (release step 5) must centre Q on the extracted buffer. The tune testbench on the extracted section is open until then. The tune testbench on the extracted section (release step 5) reads the difference's Q 0.89 to 1.10 % above the sizing's prediction at each corner, and the worst half -0.26 to +2.24 % off target (``.ci/run`` in a clean clone of commit 24ac253). The sizing now centres the fraction of C1 on the extracted buffer's loop bandwidth and the section's extracted wiring (``prototype/extracted.json``), but it still calibrates its single-pole buffer against the first cut. The 1 % of R1 is missed by up to 0.10 % at three corners, so R1 stays partly covered.
   * - R2
     - The resistor noise of a Sallen-Key with Q = 1.22 is almost twice kT/C2, so 0.5 pF leaves no noise for the buffers.
     - high
     - C2 is one unit of 1 pF or more and C1 six units. The sizing script computes the full noise at fast_hot.
     - Noise testbench method on an ideal-element deck (244 uV at 0.5 pF, 173 uV at 1 pF), and the noise row at fast_hot. ``tests/test_sizing.py`` holds the sizing's section model to those two figures within 2 %.
     - Covered with the ideal bias feed. C2 is one unit of 1.002 pF and C1 six units and a fraction. The sizing, centred on the extracted buffer and the section's wiring, predicts 215 to 253 uV, worst at fast_hot, where the strings give 178 uV and the two buffers 179 uV. ``tests/test_noise_bench.py`` runs the noise testbench on ideal sections of real resistors at 27 C and reads 243.7 uV at C2 = 0.5 pF and 172.3 uV at 1 pF. On the extracted section the noise row reads 224.3 to 264.7 uV, worst at fast_hot, 4.3 to 4.9 % above the sizing at every corner (``.ci/run`` in a clean clone of commit 9eb84b7). The row is judged again with the extracted bias at step 6 (R12).
   * - R3
     - Triode gate capacitance loads X and Y. A 40 um2 string costs about 15 % of Q and the spread after correction is over 1 %.
     - medium
     - Each string's total L stays near 10 um, and the sizing script corrects Q with Cgg from a kit-model run.
     - String testbench rows cgg_small, cgg_medium and cgg_large give Cgg per um2 of drawn gate at six corners. The sizing takes the measured Cgg at X and Y, adds the channel's capacitance to the substrate from kit-model runs of the string, and centres the fraction of C1 over the corners. ``tests/test_section_study.py`` holds the sizing's per-corner Q within 1 % of a study deck with kit strings at three corners.
     - Covered for the sizing. Cgg is 4.83 to 5.22 fF/um2 (small), 4.58 to 4.97 (medium) and 4.45 to 4.84 (large), highest at fast_cold, above the 4.4 fF/um2 of the plan. The two medium strings load X with 92 to 99 fF of measured gate capacitance and 112 to 117 fF of line capacitance in all, which would cost 1.9 to 3.2 % of Q with C1 of six whole units. After the fraction, which is now centred on the extracted buffer and the section's wiring, the sizing's Q error is -1.26 to +1.26 % over the corners, of which the strings' spread is 0.45 % and the wiring's 0.50 %.
   * - R4
     - The constant-gm current rises 1.30 to 1.45 times from typ_cold to fast_hot, so a section that draws 98 uA at 27 C draws about 130 uA.
     - high
     - The section draws at most about 68 uA at typ_cold, 32 uA per buffer.
     - op testbench with the bias connected at fast_hot and typ_cold.
     - Open until the bias (step 6). See also R12. The sizing budgets two first-cut buffers at 67.1 uA at typ_cold and 97.1 uA under a bias rise of 1.45 times, 2.9 uA inside the limit. The op testbench on the extracted section with the ideal feed reads 66.20 uA at typ_cold and 86.17 uA at fast_hot with the 1.30 rise, and 96.11 uA with the 1.45 rise (idd_max_ua), 3.9 uA inside the limit (``.ci/run`` in a clean clone of commit 9eb84b7).
   * - R5
     - Reading f0 at the output includes the buffer's phase, so a search tuned there puts the pole 0.5 to 1 % high.
     - medium
     - f0 and Q are read at node Y, which is labelled in the top cell.
     - Ideal-element deck with a one-pole 50 MHz buffer, where the testbench must report the pole at +0.94 % and Q = 1.2625 within 0.1 %.
     - Covered on ideal sections only. ``tests/test_tune_bench.py`` runs the tune testbench on ideal sections with one-pole 50 MHz buffers and resistors set so that the output's -90 degree point is on target. The closed-form transfer functions put the pole pair 0.94 % high, and the bench reads +1.00 % at Y, 0.06 % above it, because the third-order response's -90 degree point is not exactly its pole pair's f0. Tuned, it reads Q = 1.2617 against 1.2625. Y is labelled in the top cell of the section and probed on the extracted section at every corner. On the drawn section the -90 degree point at Y lies below the pole pair of the section's response by more than the row's 1 %, and no test or run compares the reading with the pole pair.
   * - R6
     - With the buffer's input pair W quartered, Q moves only 1.5 to 2.7 % in a sound low-impedance buffer, so q_error alone misses the fault.
     - high
     - The buffer is its own cell with a loop-bandwidth row at the minimum that the sizing script derives, and the fault fails that row.
     - Fault copy at typ_cold and slow_hot, with loop bandwidth and q_error before and after.
     - Covered. ``tests/faults/buffer_pair_w.patch`` quarters the pair's W in the schematic and the layout alike. On the extracted buffer the loop bandwidth falls from 31.53 to 21.17 MHz at typ_cold and from 31.24 to 21.10 MHz at slow_hot. Over the six corners it falls from 31.2 to 31.7 MHz to 21.0 to 21.5 MHz against the row of 26.27 MHz, so buffer_fu catches the fault at every corner (``.ci/run`` in a clean clone of commit 2e480f1). The phase margin rises from 63.5 to 65.0 degrees to 69.7 to 70.5 degrees. A second entry holds that the noise row at 100 kHz catches the fault too (33.6 to 41.8 nV/rtHz against 30 nV/rtHz), because a quarter of the gate area raises the pair's flicker noise. On the schematic the same copy still gives 28.9 MHz at typ_cold and 29.1 MHz at slow_hot (``signoff sim --schematic``), above the row, so it is the extracted wiring of the folding nodes and the tail, which does not scale with the pair, that makes the loop-bandwidth row catch it. The pair's own gm row (76.96 uS) misses the fault: one 10/0.5 device of the quartered pair at 7 uA gives 81.0 uS at typ_cold in one kit-model run. On the section the entry buffer_pair_w_q holds the same copy against q_error (``.ci/run`` in a clean clone of commit 24ac253). It is caught at slow_cold and slow_hot and missed at the other four corners, so the loop-bandwidth row remains the fault's gate. The worst Q error moves from 1.13, 1.16, 2.21, 2.24, 0.26 and 0.22 % to 4.08, 4.09, 5.30, 5.30, 2.70 and 2.71 % (typ_cold, typ_hot, slow_cold, slow_hot, fast_cold, fast_hot). The design review expected a sound section to pass q_error with the fault, and it is the sound section's +2.2 % at the slow corners that lets the fault's 3 % shift through the row there.
   * - R7
     - With one C1 unit removed from one half, the differential response averages it with the healthy half.
     - high
     - The unit equals C2, so one unit is a sixth of C1. q_error_pct is the worst of each half and the difference.
     - Fault copy at six corners, q_error against the healthy copy.
     - Covered. The section's entry c1_unit_removed is caught by q_error at every corner (``.ci/run`` in a clean clone of commit 24ac253). The P half's Q error reads -6.20, -6.17, -5.25, -5.22, -7.31 and -7.28 % (typ_cold, typ_hot, slow_cold, slow_hot, fast_cold, fast_hot) against +1.01 to +2.13 % and -0.26 to -0.22 % in the sound copy, while the difference moves by 2.1 to 4.2 % and the healthy N half by under 0.7 %. The search tunes the difference, so the faulted half's own f0 lies 4.3 % off at every corner, and f0_error, which reads the worst half, fails too. The plan expected f0 alone not to fail.
   * - R8
     - A beta multiplier with K = 4 starts by itself in simulation, so a deleted start-up device shows as a late start, not a zero.
     - high
     - The start-up row reads the reference 2 us after the supply ramp ends.
     - Start-up testbench on the fault copy at both ramps and six corners.
     - Open until the bias (step 6).
   * - R9
     - The VC search can fail. Below about 1.2 V there is no crossing, and a failed measure voids the run.
     - medium
     - The search is bracketed, and a search that cannot bracket its target reports a failure, never a pass.
     - The string testbench searches a 1.5 V to 4.5 V sweep on conductance. ``tests/test_string_bench.py`` places an ideal string's crossing 20 mV inside and 20 mV outside each end of the sweep, and the run must report the first and fail on the second. ``tests/test_tune_bench.py`` puts an ideal section's crossing below and above the tune sweep at every VC up to 3.3 V, and the L-doubled copy of the section runs the search far from its start.
     - Covered. On the ideal sections the tune testbench prints f0_error_pct and q_error_pct as failed and never goes above 3.3 V, and the bench lists those figures in its ``may_fail``. A step whose narrow sweep holds no -90 degree point is read again on a sweep ten times wider, for the search alone, so that a far target is still found in four steps (``test_far_start_is_found``). In the L-doubled copy at typ_hot and slow_hot no step finds a crossing in the sweep, and the row reads no value there (``signoff sim signoff/section4.toml tune`` on a copy of commit 8d23a96 with the patch applied). A crossing in the sweep's first interval, which ngspice's meas cannot find, counts as below the sweep (``test_crossing_in_the_first_interval_fails``).
   * - R10
     - CI time does not close if CACE and all 18 primitive cells are left out of the budget.
     - medium
     - Each part has a budget on two cores, and extracted runs average about 20 s.
     - Each part of ``.ci/run`` timed with the whole run pinned to two cores (``taskset -c 0,1``). The times are kept in the README.
     - Covered for this release. The budget must be checked again as parts are added.
   * - R11
     - f0 moves about 1.7 % for each 10 mV of input common mode through the strings' body effect.
     - low
     - The 0.8 V common mode is a stated condition of the f0 row, and the Verilog-A model depends on common mode.
     - String testbench rows cm_small, cm_medium and cm_large give the resistance change for 10 mV of common mode at the design VC. The tune testbench reads f0 at the tuned VC with the input common mode at 0.79 V and 0.81 V (f0_cm079_pct, f0_cm081_pct).
     - Partly covered. The string changes by 1.21 to 2.26 % (small), 1.29 to 2.35 % (medium) and 1.36 to 2.43 % (large) per 10 mV, lowest at slow_hot and highest at fast_cold. On the extracted section f0 moves +1.82 / -1.79 % (typ_cold), +1.09 / -1.08 (typ_hot), +1.54 / -1.52 (slow_cold), +0.88 / -0.87 (slow_hot), +2.16 / -2.11 (fast_cold) and +1.35 / -1.34 (fast_hot) for -10 / +10 mV (``.ci/run`` in a clean clone of commit 24ac253), so the 1 % row holds only within about 5 mV of 0.8 V. The Verilog-A model is open until release step 8.
   * - R12
     - The section is signed off before the bias exists, so its testbenches drive IBIAS_* from ideal sources. A section that draws 80 uA passes the 100 uA row at every corner, while the real bias would make it about 116 uA at fast_hot. Q, noise and THD are judged at currents that the bias does not deliver.
     - high
     - From release step 6, every section testbench feeds IBIAS_* from the extracted bias cell on its own supply at the same corner, and the section rows stay pending until they pass that way.
     - The section testbenches with the bias connected (step 6). The rule is in ``doc/section4.rst`` and in the reasons of the section rows in ``signoff/pending``.
     - Open until the bias (step 6). Every section testbench exists and meets its binding row with the ideal feed (``.ci/run`` in a clean clone of commit 9eb84b7): thd_50k -49.9 dB at fast_cold, noise 264.7 uV at fast_hot, supply current 86.2 uA at fast_hot, and an offset of -7.9 to +8.2 mV at 3 sigma over 30 samples. The locked row ``unbuilt:feed:section_bias`` keeps the section open until the bias cell feeds these testbenches.
   * - R13
     - Current fed straight from an IBIAS_* pin into a buffer branch (an input-pair tail, say) is drawn from the bias supply, which the supply-current row excludes. A section that uses 94 uA reads 64 uA.
     - high
     - IBIAS_* feeds only diode-connected mirror inputs inside the section, every buffer branch draws from section VDD, and the op testbench also reports the IBIAS_* current.
     - op testbench and the buffer schematic (steps 4 and 5). The rule is in ``doc/section4.rst`` and in the reason of the supply-current row in ``signoff/pending``.
     - Covered. The buffer cell (release step 4) feeds IBIAS only into the diode-connected input of its pmos bias mirror, and every branch, the tail included, is mirrored from it and draws from VDD. Its testbench reads the supply current with the 1 uA of IBIAS included, 33.1 uA at typ_cold. The section's op testbench reads each bias pin's current through a 0 V source (1.0 uA, and 1.3 uA from 50 degC) beside idd_ua at every corner (``.ci/run`` in a clean clone of commit 9eb84b7). ``tests/test_op_bench.py`` shunts either pin's feed on an ideal section and the testbench reads 2.15 uA at that pin and 1 uA at the other, and on the schematic at typ_cold the section's 66.137 uA is twice the buffer's 33.068 uA within 0.1 %.
   * - R14
     - The sizing estimates the buffer's offset from the kit's threshold mismatch alone (A_VT over the square root of the gate area), which gives 1.43 mV of sigma. The kit also varies L by 3 nm per device, which is not scaled by area and adds about 1.1 mV to a pair of L = 0.5 um.
     - low
     - The pair testbench measures the offset over 30 fixed-seed samples with the whole mismatch model, and the hand estimate in ``tests/test_pair_bench.py`` adds the L, W and mobility terms, each turned into an input voltage by a kit-model run.
     - Offset rows offset_small, offset_medium and offset_large of the pair testbench, within +-14.10 mV at 3 sigma, and the hand estimate within 0.7 to 1.4 times the 30-sample sigma on the schematic.
     - Covered for the pair. On the schematic the medium pair reads 1.99 mV of sigma against 1.79 mV by the fuller estimate (A_VT alone 1.42 mV). On the extracted pair it reads 1.2 mV, because the four fingers are four devices with their own L draws. The budget of 4.71 mV holds either way. The sizing's minimum pair area of 1.8 um2 per device comes from A_VT alone, so it is optimistic, and the buffer's offset row on the section (step 5) remains the binding figure.
   * - R15
     - The drawn buffer's wiring loads nodes that the schematic leaves bare. In the first layout, with every cascode in its own unit's column, the sinks of 3/20 units and the plain mirrors' tracks 0.6 um apart, the extracted buffer gave 26.1 to 26.5 MHz and 58.1 to 59.5 degrees against 43.3 MHz and 71 degrees on the schematic. Scaling one net's extracted wiring at a time showed the folding nodes (121 and 118 fF) cost 12 degrees, the tail (216 fF) and OUT (168 fF) most of the rest, and the cascode drains at high_z had carried 175 to 285 fF before the cascodes were gathered.
     - high
     - The mirror's cascodes sit in one compact palindromic row, so the high-impedance drain tracks are short. The plain mirrors' tracks are 1.0 um apart with each row's own tracks only. The sinks and the follower sink use 1.5/10 units instead of 3/20, which halves the folding nodes' tracks at the cost of 13 uV of section noise in the sizing (257 against 244 uV at fast_hot).
     - Buffer rows buffer_fu and buffer_pm on the extracted buffer at the six corners.
     - Covered. high_z carries 22.8 fF of wiring, fold_in and fold_fb 75.6 and 76.7 fF, OUT 47.7 fF and tail 105.5 fF, and the rows hold with 31.2 to 31.7 MHz and 63.5 to 65.0 degrees (``.ci/run`` in a clean clone of commit 2e480f1). buffer_pm has since moved to the loop's own gain, read by a Tian probe between OUT and FB, which gives 62.3 to 64.1 degrees at a crossover of 37.7 to 38.2 MHz, while buffer_fu still reads the closed loop at 31.2 to 31.7 MHz, and every buffer row holds (``signoff run signoff/section4.toml`` in a working copy of commit 67afd75, not yet run in CI).
   * - R16
     - One step of the VC search took 13.6 to 14.7 s on one core on the extracted parts, 13 s of it an operating point of about 1,000 gmin steps. A 10-step bisection in every section testbench, sample and fault run takes about 125 minutes on two cores.
     - high
     - op and psrr run at the sizing's VC with no search. The search starts from the sizing's VC and takes a secant of at most four steps over a narrow sweep, with the operating point warm-started. The THD step is set by its highest harmonic and its periods by count.
     - Time of one tune run on one core, and the section's sign-off time in ``.ci/run`` pinned to two cores, both in the README.
     - Covered for release step 5. Every section testbench includes ``prototype/op_start.spice``, node sets at the section's typical operating point written from its schematic, and every operating point then takes about a dozen iterations at any corner. op and psrr run with no search, and the THD transient runs at a sixteenth of the 9th harmonic's period for one or two settling periods and one measured period. On one core at typ_cold a tune run takes 5.6 s, thd 9.8 s, thd576 12.8 s, noise 7.3 s, op 3.0 s and psrr 2.0 s on the extracted section, and the section's sign-off took 878 s on two cores in a clean clone of commit 9eb84b7, while ``.ci/run`` passed in 1826 s on two other cores. The README has the times. The bias shares the 25 minutes from step 6.
   * - R17
     - The ideal feed of 1.0 below 50 degC and 1.30 or 1.45 above is not what a beta multiplier gives, and centring Q on it widens the spread from 2.2 to about 3.2 % over corners.
     - medium
     - From step 6 the buffer's testbench takes IBIAS from the extracted bias cell, and the sizing reads the bias testbench's current for each corner.
     - Buffer and section rows judged with the extracted bias at step 6, and the sizing's current per corner against the bias testbench.
     - Open until the bias (step 6). The tune testbench and the sizing use the ideal feed, and ``unbuilt:feed:section_bias`` stays on the pending list.
   * - R18
     - Every unit of cascode_mirror shares one source port, so the bias core's 1:4 pair with the resistor in the wide device's source cannot be one interleaved instance.
     - medium
     - cascode_mirror gains a source port for each letter, and the pair is drawn interleaved in common centroid.
     - Generator test of a pattern with two source nets, the bias core in the structure check's table, and the bias testbench's iref rows.
     - Open until the bias (step 6).
   * - R19
     - Doubling the strings' L is not caught at every corner but fast_cold. A kit-model 2/20 string reaches the sizing's resistance at 3.08 V at typ_cold and 2.78 V at fast_cold, and needs more than 3.3 V at the other four.
     - low
     - The fault table says four corners, and the review table records the two corners that miss it.
     - The section's resistor_l_double entry on f0_error, with its figure at each corner.
     - Covered. ``tests/faults/resistor_l_double.patch`` doubles L in the section's strings in the schematic and the layout alike, and the entry is caught (``signoff sim signoff/section4.toml tune`` on a copy of commit 8d23a96 with the patch applied). The search reaches 3.23 V and f0 0.87 % low (the worse half 1.02 %) at typ_cold, where four steps from 2.41 V end short of the target, and 2.90 V and 0.28 % at fast_cold, which misses. At the other four corners VC stops at 3.3 V, with f0 14.97 % low at slow_cold and 13.20 % low at fast_hot, and at typ_hot and slow_hot f0 lies below the search's sweep there, so the row reads no value. So typ_cold is caught by the search's four steps, not by the window, and R19's miss at typ_cold shows only with a longer search.
   * - R20
     - A pending row for the ideal bias feed written only in the project's copy would be the project's own, which the project's copy may not add.
     - low
     - The row unbuilt:feed:section_bias is in the locked pending list.
     - The lock compare in every sign-off run.
     - Covered. Every ``signoff run`` compares the project's pending list with the locked one, and the row stays until the section's testbenches are fed by the extracted bias (step 6).

Faults of the string
--------------------

The string cells carry one planted fault of their own. ``tests/faults/string_l_double.patch`` draws and netlists every string with L doubled. It is caught by the vc_design row of each size at typ_hot, slow_cold, slow_hot and fast_hot, and missed at typ_cold and fast_cold, where the design resistance is still reached below 3.0 V. The section's fault of the same kind (resistor_l_double, on f0_error) is in R19.

Faults of the MIM array
-----------------------

``tests/faults/c1_unit_removed.patch`` removes one C1P unit from the large array in the layout and the schematic alike. The MIM testbench keeps the drawn ratio of six units and a fraction, so the row ratio_err_large_p reads -14.4 % at every corner with the 24.34 um fraction and fails (``.ci/run`` in a clean clone of commit 24ac253). The same patch is planted in the section, where q_error catches it through the faulted half at every corner (R7).

Faults of the differential pair
-------------------------------

Two planted faults of the medium pair are caught by the layout structure check (``make check``), which is the command of their ``[[fault]]`` entries. ``tests/faults/guard_ring_gone.patch`` draws the medium pair without its n-well ring. The check prints ``not enclosed by an n-well ring`` for all 12 devices, and in a copy run with ``signoff run --only drc,lvs`` the same fault also fails DRC (LU.a, no n-well tie within 20 um) and LVS (the port NW has no label). ``tests/faults/pair_aabb.patch`` reorders the pair to AABB in both rows, and the check reads the centroids 3.160 um apart against its 0.050 um tolerance. That copy passes DRC and LVS. The cases that the check does not see are listed in the README under the layout structure check.

Faults of the buffer
--------------------

``tests/faults/buffer_pair_w.patch`` quarters the W of the buffer's input pair in the schematic and the layout alike (R6). Its entry buffer_pair_w is caught by the loop-bandwidth row buffer_fu at every corner, and a second entry, buffer_pair_w_noise, by the noise row at 100 kHz. The figures are in R6. Its third entry, buffer_pair_w_q, holds it against the section's q_error, which catches it only at the slow corners (R6).
