Design review table
===================

The plan of the first release went through two design reviews before any part was drawn. The first found R1 to R11, and the second, a reading of the plan and the specification without simulation, found R12 and R13. R14 was found while the differential pair's testbench was written (release step 3), and R15 when the buffer was first extracted (release step 4). Each finding is kept here with the test or run that covers it. A finding is covered only when that test or run exists and passes in CI. Until then it is open, and the part that will cover it is named.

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
     - Partly covered. The study deck test passes in CI. The sizing's first cut, which now has the drawn buffer's unit devices, has a loop bandwidth of 44.2 to 44.5 MHz, 70.8 to 71.9 degrees of phase margin and 82 to 83 Ohm of output impedance at f0 over the six corners, and the section with it reads Q = 1.2270 (+0.09 %) at typ_cold (``make prototype``). The drawn buffer is a signed-off cell (release step 4). Its testbench on the extracted cell with the section's load gives 31.2 to 31.7 MHz, 63.5 to 65.0 degrees and 95 to 98 Ohm at f0 over the six corners, and every buffer row holds (``.ci/run`` in a clean clone of commit 2e480f1). The extracted buffer is slower than the sizing's schematic first cut, and on the sizing's single-pole model at typ_cold the difference raises Q by 1.22 % (44.2 against 31.5 MHz), so the section (release step 5) must centre Q on the extracted buffer. The tune testbench on the extracted section is open until then.
   * - R2
     - The resistor noise of a Sallen-Key with Q = 1.22 is almost twice kT/C2, so 0.5 pF leaves no noise for the buffers.
     - high
     - C2 is one unit of 1 pF or more and C1 six units. The sizing script computes the full noise at fast_hot.
     - Noise testbench method on an ideal-element deck (244 uV at 0.5 pF, 173 uV at 1 pF), and the noise row at fast_hot. ``tests/test_sizing.py`` holds the sizing's section model to those two figures within 2 %.
     - Partly covered. C2 is one unit of 1.002 pF and C1 six units and a fraction. The sizing predicts 205 to 244 uV, worst at fast_hot, where the strings give 184 uV and the two buffers 160 uV. The noise testbench on the section is open until step 5.
   * - R3
     - Triode gate capacitance loads X and Y. A 40 um2 string costs about 15 % of Q and the spread after correction is over 1 %.
     - medium
     - Each string's total L stays near 10 um, and the sizing script corrects Q with Cgg from a kit-model run.
     - String testbench rows cgg_small, cgg_medium and cgg_large give Cgg per um2 of drawn gate at six corners. The sizing takes the measured Cgg at X and Y, adds the channel's capacitance to the substrate from kit-model runs of the string, and centres the fraction of C1 over the corners. ``tests/test_section_study.py`` holds the sizing's per-corner Q within 1 % of a study deck with kit strings at three corners.
     - Covered for the sizing. Cgg is 4.83 to 5.22 fF/um2 (small), 4.58 to 4.97 (medium) and 4.45 to 4.84 (large), highest at fast_cold, above the 4.4 fF/um2 of the plan. The two medium strings load X with 92 to 99 fF of measured gate capacitance and 112 to 117 fF of line capacitance in all, which would cost 1.9 to 3.2 % of Q with C1 of six whole units. After the fraction the Q error is -0.65 to +0.65 % over the corners, of which the strings' spread is 0.57 %.
   * - R4
     - The constant-gm current rises 1.30 to 1.45 times from typ_cold to fast_hot, so a section that draws 98 uA at 27 C draws about 130 uA.
     - high
     - The section draws at most about 68 uA at typ_cold, 32 uA per buffer.
     - op testbench with the bias connected at fast_hot and typ_cold.
     - Open until the bias (step 6). See also R12. The sizing budgets two first-cut buffers at 67.1 uA at typ_cold and 97.1 uA under a bias rise of 1.45 times, 2.9 uA inside the limit.
   * - R5
     - Reading f0 at the output includes the buffer's phase, so a search tuned there puts the pole 0.5 to 1 % high.
     - medium
     - f0 and Q are read at node Y, which is labelled in the top cell.
     - Ideal-element deck with a one-pole 50 MHz buffer, where the testbench must report the pole at +0.94 % and Q = 1.2625 within 0.1 %.
     - Open until the tune testbench (step 5).
   * - R6
     - With the buffer's input pair W quartered, Q moves only 1.5 to 2.7 % in a sound low-impedance buffer, so q_error alone misses the fault.
     - high
     - The buffer is its own cell with a loop-bandwidth row at the minimum that the sizing script derives, and the fault fails that row.
     - Fault copy at typ_cold and slow_hot, with loop bandwidth and q_error before and after.
     - Partly covered. ``tests/faults/buffer_pair_w.patch`` quarters the pair's W in the schematic and the layout alike. On the extracted buffer the loop bandwidth falls from 31.53 to 21.17 MHz at typ_cold and from 31.24 to 21.10 MHz at slow_hot. Over the six corners it falls from 31.2 to 31.7 MHz to 21.0 to 21.5 MHz against the row of 26.27 MHz, so buffer_fu catches the fault at every corner (``.ci/run`` in a clean clone of commit 2e480f1). The phase margin rises from 63.5 to 65.0 degrees to 69.7 to 70.5 degrees. A second entry holds that the noise row at 100 kHz catches the fault too (33.6 to 41.8 nV/rtHz against 30 nV/rtHz), because a quarter of the gate area raises the pair's flicker noise. On the schematic the same copy still gives 28.9 MHz at typ_cold and 29.1 MHz at slow_hot (``signoff sim --schematic``), above the row, so it is the extracted wiring of the folding nodes and the tail, which does not scale with the pair, that makes the loop-bandwidth row catch it. The pair's own gm row (76.96 uS) misses the fault: one 10/0.5 device of the quartered pair at 7 uA gives 81.0 uS at typ_cold in one kit-model run. The q_error entry for the fault on the section is open until the section exists.
   * - R7
     - With one C1 unit removed from one half, the differential response averages it with the healthy half.
     - high
     - The unit equals C2, so one unit is a sixth of C1. q_error_pct is the worst of each half and the difference.
     - Fault copy at six corners, q_error against the healthy copy.
     - Open until the section (step 5). The unit equals C2 and is a sixth of the whole units of C1, and the patch that removes one unit from the large MIM array is caught by that array's ratio row (see below).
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
     - The string testbench searches a 1.5 V to 4.5 V sweep on conductance. ``tests/test_string_bench.py`` places an ideal string's crossing 20 mV inside and 20 mV outside each end of the sweep, and the run must report the first and fail on the second. The tune testbench is still to come.
     - Covered for the string testbench. Open for the tune testbench (step 5).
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
     - String testbench rows cm_small, cm_medium and cm_large give the resistance change for 10 mV of common mode at the design VC. The tune testbench at 0.79 V and 0.81 V is still to come.
     - Partly covered. The string changes by 1.21 to 2.26 % (small), 1.29 to 2.35 % (medium) and 1.36 to 2.43 % (large) per 10 mV, lowest at slow_hot and highest at fast_cold.
   * - R12
     - The section is signed off before the bias exists, so its testbenches drive IBIAS_* from ideal sources. A section that draws 80 uA passes the 100 uA row at every corner, while the real bias would make it about 116 uA at fast_hot. Q, noise and THD are judged at currents that the bias does not deliver.
     - high
     - From release step 6, every section testbench feeds IBIAS_* from the extracted bias cell on its own supply at the same corner, and the section rows stay pending until they pass that way.
     - The section testbenches with the bias connected (step 6). The rule is in ``doc/section4.rst`` and in the reasons of the section rows in ``signoff/pending``.
     - Open until the bias (step 6).
   * - R13
     - Current fed straight from an IBIAS_* pin into a buffer branch (an input-pair tail, say) is drawn from the bias supply, which the supply-current row excludes. A section that uses 94 uA reads 64 uA.
     - high
     - IBIAS_* feeds only diode-connected mirror inputs inside the section, every buffer branch draws from section VDD, and the op testbench also reports the IBIAS_* current.
     - op testbench and the buffer schematic (steps 4 and 5). The rule is in ``doc/section4.rst`` and in the reason of the supply-current row in ``signoff/pending``.
     - Partly covered. The buffer cell (release step 4) feeds IBIAS only into the diode-connected input of its pmos bias mirror, and every branch, the tail included, is mirrored from it and draws from VDD. Its testbench reads the supply current with the 1 uA of IBIAS included, 33.1 uA at typ_cold. The section's op testbench is open until release step 5.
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

Faults of the string
--------------------

The string cells carry one planted fault of their own. ``tests/faults/string_l_double.patch`` draws and netlists every string with L doubled. It is caught by the vc_design row of each size at typ_hot, slow_cold, slow_hot and fast_hot, and missed at typ_cold and fast_cold, where the design resistance is still reached below 3.0 V. The plan's fault of the same kind in the section (MOS-resistor L doubled, caught by f0_error) stays open until the section exists.

Faults of the MIM array
-----------------------

``tests/faults/c1_unit_removed.patch`` removes one C1P unit from the large array in the layout and the schematic alike. The MIM testbench keeps the drawn ratio of six units and a fraction, so the row ratio_err_large_p reads -15.8 % at every corner and fails (``.ci/run`` at commit 1a81506). The plan's entries for the same fault on the section (q_error through the faulted half, R7) stay open until the section exists.

Faults of the differential pair
-------------------------------

Two planted faults of the medium pair are caught by the layout structure check (``make check``), which is the command of their ``[[fault]]`` entries. ``tests/faults/guard_ring_gone.patch`` draws the medium pair without its n-well ring. The check prints ``not enclosed by an n-well ring`` for all 12 devices, and in a copy run with ``signoff run --only drc,lvs`` the same fault also fails DRC (LU.a, no n-well tie within 20 um) and LVS (the port NW has no label). ``tests/faults/pair_aabb.patch`` reorders the pair to AABB in both rows, and the check reads the centroids 3.160 um apart against its 0.050 um tolerance. That copy passes DRC and LVS. The cases that the check does not see are listed in the README under the layout structure check.

Faults of the buffer
--------------------

``tests/faults/buffer_pair_w.patch`` quarters the W of the buffer's input pair in the schematic and the layout alike (R6). Its entry buffer_pair_w is caught by the loop-bandwidth row buffer_fu at every corner, and a second entry, buffer_pair_w_noise, by the noise row at 100 kHz. The figures are in R6. The plan's q_error entry for the same fault on the section stays open until the section exists.
