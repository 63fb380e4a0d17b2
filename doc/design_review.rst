Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding
below is a case worked through the plan that failed, with its fix and the test or run that covers it. A second
review of the plan, also made by reading alone, added cases P1 and P2. The status gives what the named run
showed on the transistor-level macro, with osc_core extracted from its layout from commit 58479b7 on and as a
schematic with estimated wire loads before it. The review of the first macro, in
the second table, was made by running its benches beyond the sign-off settings and by reading its netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The trim span was centred too low: with I1(32) = 15 uA the ss corner at code 63 ran at 1.213 MHz once 4 td was counted, below 1.25 MHz, while ff at code 0 wasted span.
     - blocker
     - Budget the frequency span with delay included and centre it between ss and ff. On the transistors the loop delay is about 10 ns a flip, so I1(0) was raised to 105 units of 0.1205 uA (12.65 uA) with I2 at 83 units (10 uA).
     - osc at codes 0 and 63 at ss and ff (``make span``), and at the crossings ss at 125 C and ff at -40 C; rows span_code0 and span_code63 in every sign-off run.
     - Met on the extracted core: code 63 reads 1.2844 MHz or more (ss) and code 0 reads 1.2256 MHz or less (ff) (rows span_code63 and span_code0, sign-off run, ``.ci/run`` on commit 58479b7), after R was shortened by 4.3 % to make up for the 4.0 % that extraction cost (design notes, Drawn core). On the schematic code 63 read 1.2817 MHz or more (ss) and code 0 1.2291 MHz or less (ff) (sign-off run, commit 43a0055); at the crossings code 63 reads 1.2725 MHz at ss, 125 C, 3.0 V, wcs passives and code 0 reads 1.2374 MHz at ff, -40 C, 3.0 V, bcs passives (``make crossings``, commit 786dddf; table below).
   * - R2
     - VMID return currents moved the thresholds: with C returned to VSS, the X currents and I2 stepped VMID behind 200 Ohm and f at tt fell to 1.183 MHz.
     - major
     - C and R both return to VMID, so a VMID step moves the capacitor and the threshold node together.
     - osc at tt, code 32, with VMID through 200 Ohm and through 1 Ohm (``make vmid``); they must agree within 0.3 %.
     - Met: 1.2875 MHz against 1.2882 MHz, 0.05 % apart (``make vmid``, commit 786dddf). The first macro read 0.61 %; the Z clamps now return their current to the rails, VMID has 9.5 pF of on-chip decoupling (design notes, VMID source impedance), and the X branch runs at a sixth of the Z branch (design notes, X loop on VMID).
   * - R3
     - The reference DVCC's X and Z stages are class A with a driven PMOS pull-up, which tied to VMID sources about 1 mA, and a rail-to-rail Z costs 3 to 3.6 ns a flip.
     - major
     - X tied to VMID directly, both directions of the X and Z branches limited by a PMOS limiter and an NMOS sink, Z clamped about VMID by two followers whose gates are on VMID (first two PMOS diodes, which returned the clamp current to VMID; see R2), the Schmitt state taken out through its own buffer.
     - dvccta bench at every corner (rows x_current and z_current, at most 30 uA), and its ramp delay at 1.1 and 1.9 V/us at 3.0 and 3.6 V.
     - Met: the X branch carries 3.16 uA at most (ff) and the Z branch 19.59 uA at most (ss) (rows x_current and z_current, sign-off run, commit 43a0055). Ramp delay 5.62 and 4.93 ns at 3.0 V, 5.41 and 4.75 ns at 3.6 V, at 1.1 and 1.9 V/us (dvccta bench, tt, ``--at vdd=3.0,3.6 --at slew=1.1e6,1.9e6``, commit 786dddf).
   * - R4
     - R drift and the Y input range were budgeted at typical R only; at bcs the rhigh share is smaller and R rises 0.72 % at 125 C, and at ss the inputs reach VMID plus 0.353 V.
     - major
     - rhigh share near 7.7 %, R drift budget 0.75 %, Y range VMID plus or minus 0.40 V at 3.0 V, ss, -40 C.
     - R alone at tt, ss and ff over -40, 27 and 125 C (``make rtc``); drift at ff, 125 C; the DVCCTA's delay with Y2 at VMID plus or minus 0.40 V at ss, -40 C, 3.0 V.
     - Met: R moves at most +0.61 % (ss passives, -40 C), +0.46 % (tt, -40 C) and +0.43 % (ff passives, 125 C) from 27 C (``make rtc``); drift at ff, 125 C is 0.97 % at 3.0 V and 0.79 % at 3.6 V (drift row, sign-off run). The delay at VMID plus and minus 0.40 V was 5.33 and 5.53 ns against 5.32 and 5.52 ns at VMID (a copy of the dvccta bench at ss, run before the Z clamps were changed and not run since). The rhigh share was later raised to 10.9 % to centre the drift of the whole macro, so R alone now moves by up to +1.20 % (ss passives, -40 C) and the 0.75 % budget of R alone no longer holds, while drift reads 0.78 % and drift_temp 0.58 % at worst on the whole extraction (``make rtc``, commit 6d48ef6; sign-off run of commit d62fc39; design notes, Drift over temperature, re-centred).
   * - R5
     - The start-up row had no reference time at ss, where the pin settles at 2.9995 V and a 3.0 V crossing never fires, and a lone late edge could read as start-up.
     - blocker
     - t0 where the source reaches the smaller of 3.0 V and vdd; the first of four full-swing edges whose periods lie within 5 % of the settled period; IBIAS follows the ramp.
     - startup bench at every corner (row startup); tests of the start-up measurement in tests/test_startup.py. A planted copy with I1 forced to zero comes with the faults.
     - Met: the startup row prints a value at every corner, and a run with no settled clock prints its length in periods (R14). The planted fault fault_circuit is caught by the startup row in every sign-off run.
   * - R6
     - A drift reference deck that includes the point's own header runs at the point's conditions and prints 0 %; a transistor search for the code costs 8 transients a point.
     - major
     - The reference is built from the corner's process, res and cap at 27 C and 3.3 V and prints its conditions; the code comes from codes 0 and 63 by inverting T = A / (1 + k code) + B; 4 transients a point.
     - tests/test_drift.py: a -40 C point's reference reads 27 C and 3.3 V, and the command on a lone rhigh segment reads +16 % from 27 C to -40 C.
     - Met: the lone rhigh segment reads +16.35 %, the reference reads 27 C and 3.3 V (``make test``).
   * - R7
     - The trim search returned a code for a dead or out-of-span oscillator: with the clock stuck low every bit is kept and code 63 wraps to 0.
     - major
     - Skip the next-code step at 63; an error output for a zero count, code 63 below target, code 0 above target, or a final miss of more than 12 counts.
     - Logic bench cases: clock held low, f(63) = 1.20 MHz, f(0) = 1.30 MHz, exact trims at codes 0 and 63.
     - Met: tests/cases holds the five cases and six more (trims near both span ends, mid-span, a reference 300 ppm slow and 500 ppm fast, reset in the middle of a search). In the sign-off run of commit 3b45a66 the logic bench reports no failed check (row logic_bench) and no unknown output after reset (logic_reset). The stuck clock gives code 63 with error raised, f(63) = 1.20 MHz gives 63 with error, f(0) = 1.30 MHz gives 0 with error, and the exact trims give codes 0 and 63 with a count of 1024 and no error (logic bench in the same run). fault_logic, the nearer-code comparison reversed, is caught with 9 failed checks.
   * - R8
     - The CPU estimate left out planted faults and start-up, so the whole run came to 25 to 43 minutes on 8 cores before layout and flow.
     - major
     - A table of runs in the plan, faults aimed at three-point rows, drift at 4 transients a point, CI aiming at 30 minutes.
     - The CI log records the whole run's time and the number of simulations of each bench.
     - Met with little room: ``.ci/run`` on a clean clone of commit 771ac9a took 1742 s on 8 cores and 215.7 min of user CPU with all four faults planted and the flow run, and on commit 3b45a66 1847 s and 228.9 min, 47 s over the 30 minute aim, with the same figures. The faults are aimed at short rows (startup, dac_step, logic_bench and LVS) and took 67 s of the run. The log counts 69 osc runs (9 + 60 for duty), 72 drift transients, 3 start-up runs and 10 macro transients in the model and trim commands, as the plan's table has them, beside 203 DC runs of the dac bench (200 mismatch samples). The CPU time divided by 8 cores is 28.6 minutes, so the aim needs less CPU rather than a better order of runs.
   * - R9
     - One 10 pF cap_cmim is an 81.6 um square (6660 um2), over MIM.g's 5625 um2.
     - minor
     - Four 2.5 pF units (40.8 um square, 1665 um2), repeated instances with no m.
     - tests/test_netlist.py: every cap_cmim has w l of 5625 um2 or less; DRC once C is drawn.
     - Met on the netlist (``make test``). C is not drawn yet.
   * - R10
     - The duty budget (2.8 % against 3 %) left no room for the error of a 30-sample sigma, whose relative standard error is 13 %.
     - minor
     - Design for 3 sigma of 1.8 % or less; integrator mirror devices of 14 um2 or more.
     - osc with 200 samples at codes 0 and 63 outside CI (``make mc``, R12), compared with the 30-sample figure of the duty row.
     - Met: 3 sigma of duty is 0.32 points at code 0 and 0.28 points at code 63 over 200 samples (R12), against 1.8 % designed for and 3 % allowed; the 200-sample sigmas are 4 % (code 0) and 9 % (code 63) above those of the 30-sample duty row (0.102 and 0.086 points from its 3 sigma bounds 49.74 to 50.36 % and 49.88 to 50.40 %, sign-off run, commit 43a0055), inside the 13 % standard error of a 30-sample sigma.
   * - P1
     - Mirror mismatch allowed by the duty budget exceeds the trim-span margin: a source and sink error that the duty row accepts moves the average of I1, and with the I2 mirrors and the DAC the frequency error outruns the span margin at code 63, ss, and code 0, ff.
     - major
     - Budget the 3-sigma I1/I2 error inside the span margin (about 2 % at each end): DAC ratio 0.5 %, each DVCCTA's average O- current 1.2 %. The transconductance mirrors were lengthened for it.
     - Rows ta_mean_integrator and ta_mean_schmitt (dvccta bench, 30 samples, at most 1.2 %), the DAC's I1/I2 ratio from 30 seeds, and osc with 30 samples at ss code 63 and ff code 0 (``make span-mc``).
     - Met: ss code 63 reads 1.2720 to 1.2898 MHz over 30 samples (sigma 0.38 %), ff code 0 reads 1.2215 to 1.2365 MHz (sigma 0.33 %), so every sample lies on its side of 1.25 MHz, with 1.76 % to spare at code 63 and 1.08 % at code 0 (``make span-mc``, commit 786dddf). The rows ta_mean_integrator and ta_mean_schmitt read 0.618 % and 0.793 % (mean and 3 sigma, 30 samples, sign-off run).
   * - P2
     - DAC step and monotonicity were checked only with perfectly matched units; at a unit sigma of 2 % the 0-to-1 and 15-to-16 steps exceed 1 % at 3 sigma.
     - major
     - Unit sources of 1.2u/12u (14.4 um2, about 0.8 % sigma) with fingered groups of them.
     - Rows dac_step_mismatch and dac_monotonic_mismatch (dac bench, 200 samples since R11, every sample within limits).
     - Met: at 200 samples the largest step reads 0.962 % and the smallest 0.590 %, both in sample 113 (rows dac_step_mismatch and dac_monotonic_mismatch, sign-off run, commit 43a0055).

Review of the first macro
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R11
     - DAC step tail: with 200 mismatch samples at tt one sample's largest step read 1.0172 %, over the 1 % limit, while the 30-sample row read 0.969 %.
     - major
     - The failing step was the carry from code 7 to 8, which weighs bit 3 against bits 0 to 2; the bit sources now have four times the unit gate area (design notes, DAC step under mismatch). The span stays as it was.
     - Rows dac_step_mismatch and dac_monotonic_mismatch at 200 samples in every sign-off run; the dac bench prints the lower code of its largest and smallest step.
     - Met: the largest step over 200 samples reads 0.945 to 0.962 %, worst in sample 113, and the smallest step is 0.590 % or more (sign-off run, commit 43a0055). Sample 98, which read 1.0172 % before, is within the limit.
   * - R12
     - The mismatch set had never been run, so the duty row's 30-sample sigma had no check.
     - minor
     - ``make mc`` with 200 fixed-seed samples at each of codes 0 and 63.
     - ``make mc`` on all cores, outside CI.
     - Met: 200 fixed-seed samples at tt: code 0 reads mean 50.040 %, sigma 0.106 points, 3 sigma bounds 49.72 to 50.36 %, worst samples 49.763 % (sample 74) and 50.336 % (sample 126); code 63 reads mean 50.127 %, sigma 0.094 points, 3 sigma bounds 49.85 to 50.41 %, worst samples 49.878 % (sample 74) and 50.383 % (sample 100) (``make mc JOBS=5`` beside ``make span-mc JOBS=3``, all 8 cores, 61 min, commit 786dddf). The 30-sample duty row of the sign-off run is set beside it in the README.
   * - R13
     - The stability row was vacuous: its bench held one DVCCTA without VMID's decoupling, the second DVCCTA or the R and C returns, and X and XS sat on one VMID net that cannot be broken once the core is drawn.
     - major
     - XS and X of each DVCCTA are ports of osc_core, joined to VMID at the top. The stab bench holds osc_core with the macro's VMID network at static points of the relaxation loop and breaks the loop at the joined X outputs, because a break at XS reads about unity at every trip point (design notes, X loop on VMID). The X branch runs at a sixth of the Z branch. VMID accepts up to 1 kOhm of source resistance.
     - stab bench at tt, ss and ff with VMID through 200 Ohm and 1 kOhm; locked row stability (cell osc_core) and project row x_loop_peak (at most -6 dB where the loop has no crossover).
     - Met on the extracted core: no crossover at any static point, so 180 degrees; largest gain -12.5 dB at tt, -8.8 dB at ss, -17.1 dB at ff (sign-off run, commit 58479b7). On the schematic -13.2, -10.0 and -17.4 dB (``make stab``, commit 786dddf). Within about 50 uV of the integrator's trip point, where the O- loop through C and VMID closes too (printed as trip_peak_db and trip_pm_deg, held by no row), the schematic peaked at +20.7 dB with a 23 degree margin at ss and 1 kOhm (``make stab``, commit 786dddf), and the osc bench at ss and 1 kOhm showed no ringing at the flips. On the extracted core those points have no crossover and peak at -5.0 dB at tt, -7.9 dB at ss and -10.2 dB at ff (sign-off run, commit 58479b7). Why the peak fell was not traced, so the trip window stays open. On the whole extraction the crossings read a trip-window peak of +3.1 dB with a 10.3 degree margin at ss, -40 C, 3.6 V, VDDL 1.08 V and +0.8 dB with 36.1 degrees at ss, -40 C, 3.0 V, bcs passives (``make crossings``, commit e5a0eb6), against +0.6 dB at the first of them before the narrower DVCCTA sources and the stab bench's route loads (``make crossings``, commit 7ffdd6c), and the osc bench at both keeps its duty within 49.91 to 50.22 %; the waveforms were not read for ringing.
   * - R14
     - The start-up fault could not be caught: with I1 at zero the start-up measurement exited with an error, which signoff counts as an error, not a failed row.
     - major
     - A well-formed run with no settled clock prints its length in periods of 800 ns and a lower-bound flag; garbled or missing input still fails. fault_circuit misspells the core's i1 connection in cells/aboard_tick.spice, which stays simulated once the core is drawn.
     - tests/test_startup.py; [[fault]] fault_circuit against the startup row.
     - Met: tests/test_startup.py holds cases of runs with no settled clock and of garbled or missing input (``make test``, 38 tests passed). In the sign-off run of commit 43a0055 fault_circuit is caught by the startup row, which reads 7.5 to 9.58 periods over tt, ss and ff (lower bounds: the run's length after the supply crossing), against 0.63 periods at most on the macro.

Review of the plan for the drawn core, the model and the trim search
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R15
     - The model added the loop delay once per half period, while the capacitor overshoots each threshold for td and takes td to return, so the model would run 1.6 to 2.6 % fast and a trim on it would land about two codes low.
     - blocker
     - A half period is C 2 I2 R / I1 + 2 td, td is fitted as the whole loop from crossing to reversal, and C as the whole vc node.
     - A known-answer test of the model's period; row model_agreement at every corner.
     - Met: tests/test_model.py checks the period against known answers, each term doubled in turn. With a loop delay that grows by an overdrive at each threshold (design notes, Model), model_agreement reads 0.013 % at tt, 0.011 % at ss and 0.091 % at ff, worst of codes 0, 32 and 63 (sign-off run of commit 3b45a66), and the trim row reads 0.131 % at code 28.
   * - R16
     - The planted faults would not be caught as planned: a slip in the core's schematic after drawing changes only the LVS reference, and two crossed gate lines of one net in a matched array leave LVS matching.
     - major
     - The circuit fault stays in cells/aboard_tick.spice, which is simulated as a schematic. The layout fault is a crossed drain in a matched array: one source_tail unit of the DVCCTA's source array is drawn as a source_out unit (tests/faults/source_array_pattern.patch, fault_layout).
     - [[fault]] fault_circuit against the startup row; [[fault]] fault_layout against LVS in signoff/osc_core.toml, with the GDS redrawn from the patched script.
     - Met: in ``.ci/run`` on commits 58479b7, cfa8739 and 3b45a66 fault_circuit is caught by the startup row and fault_layout by LVS. On 3b45a66 the two later faults are caught too: fault_circuit_model (a DAC bit of 33 units, which moves the model's fitted bit current) by the dac_step row, and fault_logic by the logic_bench row.
   * - R17
     - The logic bench could not trim the ss and ff models, because it runs once at tt with no corners.
     - major
     - The model command, which runs at every corner, also runs the trim search on its own fit and prints the code and the miss.
     - A project row on the trim search's miss at every corner.
     - Met: the model command prints the trim search's code and miss on its own fit at every corner, held by the rows trim_miss (at most 12 counts) and trim_error_flag. In the sign-off run of commit 3b45a66 the search chose code 28 at tt (miss 1), 58 at ss (miss 0) and 2 at ff (miss 3), with no error.
   * - R18
     - The drawn core was estimated to make each macro transient about 40 % slower and CI to approach 28 minutes.
     - major
     - Corners and mismatch in one issue, the drawn core in the next, with the run time recorded each time.
     - The time of ``.ci/run`` on a clean clone.
     - Met within the 30 minute aim: ``.ci/run`` on a clean clone of commit 58479b7 with an empty HOME took 1778 s on 8 cores and 224.0 min of user CPU, against 1264 s and 158.9 min on the schematic (commit fb541d6), 41 % more CPU. The sign-off configuration's spec check took 1709 s of it. ``.ci/run`` on commit cfa8739, which also saves only the stab bench's own vectors, took 1641 s and 206.3 min of user CPU with the same figures.

Review of the signed-off macro
------------------------------

Held on the macro after its sign-off, by reading its netlists, benches, model, trim search and layout script, by
a clean-clone CI run and by runs beyond CI's settings. No serious fault was shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R19
     - The model was compared only at codes 0, 32 and 63, and its delay and current gains are fitted at codes 0 and 63, so code 32 alone tested it between its fit points.
     - minor
     - The model bench compares one stepped transient of the transistor macro at codes 0, 16, 32, 48 and 63 and at the two FM points (design notes, FM benches and model).
     - Row model_agreement, the worst of the five codes, and row fm_model at every corner.
     - Met: model_agreement reads 0.029 % at tt, 0.011 % at ss and 0.034 % at ff, worst of the five codes, and fm_model 0.012, 0.011 and 0.054 % (sign-off run, ``.ci/run`` on commit 0044fb0). At tt the five codes read +0.003, +0.024, +0.029, +0.019 and -0.002 %.
   * - R20
     - The reset test dropped start before the reset synchroniser released, so a release with start still high was never exercised.
     - minor
     - One case holds start high from before rst_n falls until eight reference cycles after the release; the outputs must hold their reset values until the release, and the search must then run once as from a start pulse (design notes, Reset with start held).
     - Reset test on the RTL and on the gate netlist (logic bench, row logic_reset and logic_bench); tests/test_logic_bench.py runs it on a copy of the RTL whose search state leaves reset with rst_n itself.
     - Met: with start held through the release both searches chose code 29, on the RTL and on the gate netlist, with no failed check (logic bench, commit 08312e3); logic_bench and logic_reset read 0 in the sign-off run of commit 0044fb0.
   * - R21
     - The Y input range run of R4 was made before the Z clamps changed, and the osc bench did not print the capacitor's swing.
     - minor
     - The dvccta bench takes the Y common mode from its parameter ycm, and the osc bench prints vc_high_mv and vc_low_mv.
     - dvccta bench at ss with ycm = -0.40, 0 and +0.40 V; osc bench at ss.
     - Met: at ss, -40 C, 3.0 V the ramp delay reads 4.1590, 4.1605 and 4.1792 ns at VMID plus 0.40 V, VMID and VMID minus 0.40 V at 16 uA, and 4.1802, 4.1816 and 4.2005 ns at 23 uA (dvccta bench, commit 241a5ee). The capacitor reaches +352.0 and -349.1 mV about VMID at ss, code 32, and +360.5 and -356.6 mV at code 63 with FM high at 10 uA (osc bench at ss, commit 241a5ee), about 40 mV inside the 0.40 V range. The largest swing at the crossings is +366.7 and -364.4 mV (ff, 125 C, 3.6 V, wcs passives, code 63; crossings below).
   * - R22
     - VDDL at 1.08 V with VDD at 3.6 V, where the level shifters have the most to do, was in neither the corners nor the crossings.
     - minor
     - benches/crossings.toml gains ss, -40 C and ff, 125 C, both at VDD 3.6 V and VDDL 1.08 V (ss_wide and ff_wide).
     - ``make crossings`` with the FM benches in it.
     - Met at both: level_up_function 1, level_down_skew 0.407 ns at ss_wide and 0.294 ns at ff_wide, and every other row inside its limit except fm_step, which misses at every corner (table below). The new crossing found a fault of the dac bench's own check, mended before the table was made (design notes, Clock bench and crossings).
   * - R23
     - The clean-clone CI run took 1883 s against its 30 minute aim; drift took 83 of 229 CPU minutes, osc 72, dvccta 28, dac 13, model 12.
     - minor
     - osc_core is signed off on the project's own folded extraction (221 transistors into 103, every capacitor kept); the dvccta transient stops at 700 ns once both flips have settled; the model bench compares its seven points in one stepped transient.
     - One macro transient's CPU time before and after the fold; the CI log's run time.
     - Met: one osc transient at tt, code 32, took 44.7 s of user CPU on the folded netlist against 66.9 s on Magic's, at 1.2863 against 1.2865 MHz (osc bench, commit 241a5ee). ``.ci/run`` on a clean clone of commit 0044fb0 with an empty HOME took 1742 s on 8 cores and 208.9 min of user CPU with the FM benches and fault_fm added, against 1847 s and 228.9 min before (commit 3b45a66). The bias lines' settling after power-up was not changed.

Review of the plan for the FM input mode and the drawn macro
------------------------------------------------------------

Held by reading the specification, the whole plan and the landed design, by arithmetic alone. R24 and R25 belong
to the drawn macro, which is now drawn whole, with the level shifters, the decoupling and the top level with its
routes, and signed off on its whole extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R24
     - A drawn DAC extracted one device per finger would make each macro transient several times slower and CI about 850 CPU minutes.
     - blocker
     - Sign off on the project's own folded extraction (signoff's extracted key), for osc_core too; join each group's source-cascode node in metal; time one macro transient on the drawn DAC before drawing the rest.
     - The CI log's run time and one macro transient's CPU time.
     - Met for the drawn cells: tools/merge_extracted.py (with tests/test_merge_extracted.py) folds the extraction of every drawn cell, and each signs off on its output. Each group's source and cascode node of the DAC is joined in metal, so Magic's 1209 transistors fold into the schematic's 43. One osc transient at tt, code 32, with the drawn DAC took 49.7 s of user CPU on the folded netlist against 350.7 s on Magic's and 45.9 s with the schematic DAC, at 1.2864, 1.2865 and 1.2863 MHz (osc bench, commit 8ee461f; design notes, Drawn DAC). With all five drawn cells folded the same run took 56.5 s at 1.2825 MHz (commit 18ca139), and on the whole extracted macro, 1578 transistors folded into 237, 52.2 s at 1.2906 MHz (commit 4946f08). ``.ci/run`` on a clean clone of commit 2507730, with the whole macro extracted, took 2100 s on 8 cores and 232.4 minutes of user CPU, over the 30 minute aim, against 1680 s on commit eee6faf.
   * - R25
     - The extraction budget exceeded the span margins, and the locked rows would still run the schematic top with estimated wire loads.
     - major
     - aboard_tick listed with the whole drawn macro; the extraction's move of f at tt budgeted at +0.6 % or -1.2 %; the crossings rerun on the whole extraction.
     - The span rows in every sign-off run; ``make crossings`` on the whole extraction.
     - Met. aboard_tick is listed with its layout and the whole folded extraction, so every bench that holds the top simulates it, and signoff/macro.toml holds the row macro_frequency on it. The whole extraction moved f at tt by +0.33 % against the 1.2863 MHz on which the budget was set (1.29055 MHz, osc bench, commit 911f300), mostly because the routes carry 5.4 fF on vc and 1.6 fF on vr against the 40 and 30 fF that the top schematic estimated. With the rhigh share re-centred for drift and the narrower DVCCTA sources, ``make crossings`` left code 0 at ff, -40 C 0.38 % below 1.25 MHz against 2.14 % above for code 63 at ss, 125 C (commit 3e64cd2), so R was lengthened by 0.9 % at the same share. f at tt then reads 1.2809 MHz (-0.42 %), and the crossings on the whole extraction leave code 0 at ff, -40 C 1.20 % below 1.25 MHz and code 63 at ss, 125 C 1.32 % above (commit e5a0eb6; crossings below). span_code0 and span_code63 read 1.2318 and 1.2679 MHz at the locked corners (sign-off run of commit d62fc39).
   * - R26
     - The FM mirror could not follow a step with the DAC's units, and a standing current would shift FM high at IFM = 0 or take units from the base.
     - major
     - fm_input has its own short units (4u/6u NMOS, 4u/2u PMOS), A = 1/4, no standing current; FM rows from 1 uA up and a row on FM high at IFM = 0 (design notes, FM input).
     - Rows fm_zero and fm_step at every corner.
     - Partly met: fm_zero reads 0.0098 % at worst (ff) with IFM open, and the mirror keeps its ratio at the largest I1. fm_step misses at -2.16 % (tt), -0.99 % (ss) and -4.91 % (ff) for a step 7/8 into the period (sign-off run, commit 0044fb0). fm_input settles in about 100 ns, but the integrator follows a step of I1 with about 100 ns of lag of its own; an ideal step into i1 leaves 2.6 % at tt. Three designs are recorded (design notes, FM step response), and the row stands in signoff/pending until the drawn core has a faster integrator bias path.
   * - R27
     - The select and dump switches of a level_up output pair are both on for 1 to 2 ns at each change, which shorts i1 to VSS; the same overlap stretched the period that holds a trim code change by 21 to 36 %.
     - major
     - Every dump switch returns into a hold diode near the potential of i1, and a half-size dummy on each select cancels its channel charge, for the trim bits and FM alike (design notes, Trim steering).
     - Row fm_edge at every corner; the code_step bench traced before the fix and run after it.
     - Met: the code_step bench's stretch was traced to the overlap, which pulled i1 from 1.388 to 0.069 V (design notes, Trim steering). After the fix every period around a code change lies between the two settled periods but one at tt, 0.22 % beyond, which belongs to the core's lag (``make code-step``, commit 981fe49). fm_edge reads 0.088, 0.160 and 0.446 % at tt, ss and ff (sign-off run, commit 0044fb0), against 3.7 to 5.6 % on the first fm_input, and the DAC rows did not move.
   * - R28
     - At the largest I1 (code 63 with full-scale FM) the integrator's PMOS sources and sink tail have little margin at 3.0 V, ss, -40 C.
     - minor
     - A = 1/4, so the largest I1 is about 23 uA; the dvccta rows run at 16 and 23 uA, a new row om_swing holds the O- current over VMID plus or minus 0.45 V within 0.3 %, and the stab bench covers code 63 with FM at 10 uA as well as code 32.
     - Rows x_current, z_current and om_swing at 16 and 23 uA, stability and x_loop_peak over both bias states, every corner.
     - Met: at 23.4, 23.0 and 23.7 uA (tt, ss, ff) stability reads 180 degrees and x_loop_peak -12.5, -8.8 and -17.1 dB; om_swing reads 0.058 % at worst (ss, 23 uA) and x_current and z_current 3.18 and 19.68 uA (sign-off run, commit 0044fb0). In the trip window, held by no row, code 63 with full-scale FM at ss crosses unity with a 31.4 degree margin at +1.8 dB (the same run), so the trip window stays open (R13).

Process crossings
-----------------

The locked corners pair slow transistors with slow passives at one temperature and supply. The benches were
also run once, outside CI, at four crossings that the specification's ranges allow (``make crossings``, commit
786dddf, benches/crossings.toml). Every figure is compared with the row of the sign-off configuration that
holds it.

.. list-table::
   :header-rows: 1
   :widths: 26 12 15 15 15 15

   * - Figure (bench)
     - Limit
     - ss, 125 C, 3.0 V, wcs passives
     - ff, -40 C, 3.0 V, bcs passives
     - ss, -40 C, 3.0 V, bcs passives
     - ff, 125 C, 3.6 V, wcs passives
   * - span_code0 (osc, code 0)
     - at most 1.25 MHz
     - 0.8173
     - 1.2374
     - 1.2324
     - 0.8208
   * - span_code63 (osc, code 63)
     - at least 1.25 MHz
     - 1.2725
     - 1.9343
     - 1.9225
     - 1.2877
   * - duty (osc, codes 0 and 63)
     - 47 to 53 %
     - 49.64 to 49.80
     - 50.02 to 50.11
     - 49.92
     - 50.10 to 50.20
   * - swing (osc)
     - at least 90 %
     - 100
     - 100
     - 100
     - 99.998
   * - supply current (osc, code 0 to 63), mA
     - 0.7 mA at tt
     - 0.396 to 0.428
     - 0.403 to 0.434
     - 0.395 to 0.426
     - 0.412 to 0.443
   * - dac_step (dac)
     - at most 1.0 %
     - 0.955
     - 0.948
     - 0.951
     - 0.953
   * - dac_monotonic (dac)
     - at least 0 %
     - 0.600
     - 0.598
     - 0.598
     - 0.599
   * - x_current (dvccta)
     - at most 30 uA
     - 2.99
     - 3.00
     - 2.95
     - 3.16
   * - z_current (dvccta)
     - at most 30 uA
     - 18.1
     - 19.6
     - 19.6
     - 18.4
   * - ramp delay, 16 and 10 uA (dvccta), ns
     - none
     - 6.23, 6.19
     - 4.36, 4.38
     - 4.81, 4.82
     - 5.43, 5.44
   * - O- current, average of source and sink, 16 and 10 uA (dvccta)
     - within 1.2 %
     - -0.025, -0.007
     - -0.049, -0.018
     - -0.048, -0.018
     - -0.082, 0.018
   * - level_up_function (levels)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - level_down_skew (levels), ns
     - within 1 ns
     - 0.307
     - -0.083
     - 0.273
     - 0.162
   * - startup (startup), periods
     - at most 3
     - 0.84
     - 0.66
     - 0.14
     - 0.68
   * - stability (stab), deg
     - at least 45
     - 180
     - 180
     - 180
     - 180
   * - x_loop_peak (stab), dB
     - at most -6
     - -13.2
     - -12.9
     - -12.3
     - -15.1
   * - trip window peak (stab, no row), dB
     - none
     - -1.3
     - -4.8
     - -4.0
     - -8.8
   * - R (rtc), kOhm
     - none
     - 33.43
     - 26.87
     - 26.87
     - 33.43

Every block works at every crossing and every figure is inside its row. The closest ends of the trim span are
code 0 at ff, -40 C (1.0 % below 1.25 MHz) and code 63 at ss, 125 C (1.8 % above). The crossings were
run on the schematic with estimated wire loads, at mismatch-free devices, and the jitter and drift benches were
not run there.

The benches that hold osc_core were run again at the same crossings on the extracted core, after R was
shortened (osc, startup and stab with benches/crossings.toml, commit 58479b7 with the stab bench saving only the
vectors that it reads; the stab run at ff, 125 C was repeated alone after the first one ran out of memory):

.. list-table::
   :header-rows: 1
   :widths: 26 12 15 15 15 15

   * - Figure (bench)
     - Limit
     - ss, 125 C, 3.0 V, wcs passives
     - ff, -40 C, 3.0 V, bcs passives
     - ss, -40 C, 3.0 V, bcs passives
     - ff, 125 C, 3.6 V, wcs passives
   * - span_code0 (osc, code 0)
     - at most 1.25 MHz
     - 0.8242
     - 1.2413
     - 1.2315
     - 0.8302
   * - span_code63 (osc, code 63)
     - at least 1.25 MHz
     - 1.2671
     - 1.9130
     - 1.8917
     - 1.2874
   * - duty (osc, codes 0 and 63)
     - 47 to 53 %
     - 49.72 to 49.83
     - 50.06 to 50.25
     - 49.92 to 50.02
     - 50.18 to 50.30
   * - swing (osc)
     - at least 90 %
     - 100
     - 100
     - 100
     - 99.998
   * - supply current (osc, codes 0 and 63), mA
     - 0.7 mA at tt
     - 0.397 to 0.428
     - 0.403 to 0.434
     - 0.395 to 0.426
     - 0.412 to 0.443
   * - startup (startup), periods
     - at most 3
     - 1.01
     - 0.04
     - 0.30
     - 0.84
   * - stability (stab), deg
     - at least 45
     - 180
     - 180
     - 180
     - 180
   * - x_loop_peak (stab), dB
     - at most -6
     - -14.1
     - -11.0
     - -10.7
     - -15.2
   * - trip window peak (stab, no row), dB
     - none
     - -13.6
     - -10.7
     - -11.3
     - -11.2

Every figure is inside its row on the extracted core too. The closest span ends are code 0 at ff, -40 C (0.7 %
below 1.25 MHz) and code 63 at ss, 125 C (1.4 % above).

The FM input, the hold diodes of the steering and two crossings at VDD 3.6 V with VDDL at 1.08 V (R22) were then
added, and every bench ran again at all six crossings on the folded extraction of the core (``make crossings`` on
the circuits and benches of commit 0044fb0; the FM benches at code 32):

.. list-table::
   :header-rows: 1
   :widths: 22 10 11 11 11 11 11 11

   * - Figure (bench)
     - Limit
     - ss, 125 C, 3.0 V, wcs
     - ff, -40 C, 3.0 V, bcs
     - ss, -40 C, 3.0 V, bcs
     - ff, 125 C, 3.6 V, wcs
     - ss, -40 C, 3.6 V, VDDL 1.08 V
     - ff, 125 C, 3.6 V, VDDL 1.08 V
   * - span_code0 (osc, code 0), MHz
     - at most 1.25
     - 0.8239
     - 1.2410
     - 1.2312
     - 0.8302
     - 0.8292
     - 1.2255
   * - span_code63 (osc, code 63), MHz
     - at least 1.25
     - 1.2669
     - 1.9126
     - 1.8912
     - 1.2872
     - 1.2883
     - 1.8815
   * - duty (osc, codes 0 and 63), %
     - 47 to 53
     - 49.71 to 49.91
     - 50.05 to 50.24
     - 49.91 to 50.00
     - 50.17 to 50.29
     - 50.04 to 50.21
     - 50.18 to 50.47
   * - swing (osc), %
     - at least 90
     - 100
     - 100
     - 100
     - 99.998
     - 100
     - 99.998
   * - supply current (osc, codes 0 and 63), mA
     - 0.7 at tt
     - 0.394 to 0.428
     - 0.403 to 0.435
     - 0.396 to 0.427
     - 0.412 to 0.444
     - 0.409 to 0.440
     - 0.412 to 0.444
   * - capacitor swing about VMID (osc, code 63), mV
     - Y range 400 (R21)
     - +362.7, -360.2
     - +296.0, -291.8
     - +295.9, -291.2
     - +366.7, -364.4
     - +363.8, -360.0
     - +305.8, -302.5
   * - dac_step (dac), %
     - at most 1.0
     - 0.955
     - 0.948
     - 0.951
     - 0.953
     - 0.951
     - 0.953
   * - dac_monotonic (dac), %
     - at least 0
     - 0.599
     - 0.598
     - 0.598
     - 0.599
     - 0.598
     - 0.599
   * - x_current (dvccta, 16 uA), uA
     - at most 30
     - 3.01
     - 3.01
     - 2.96
     - 3.18
     - 3.06
     - 3.18
   * - z_current (dvccta, 16 uA), uA
     - at most 30
     - 18.2
     - 19.6
     - 19.7
     - 18.5
     - 20.0
     - 18.5
   * - om_swing (dvccta, 16 uA), %
     - at most 0.3
     - 0.202
     - 0.015
     - 0.018
     - 0.019
     - 0.011
     - 0.019
   * - ramp delay, 16 and 10 uA (dvccta), ns
     - none
     - 5.28, 5.24
     - 3.78, 3.80
     - 4.16, 4.18
     - 4.58, 4.59
     - 3.97, 3.99
     - 4.58, 4.59
   * - level_up_function (levels)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - level_down_skew (levels), ns
     - within 1
     - 0.307
     - -0.083
     - 0.273
     - 0.162
     - 0.407
     - 0.294
   * - startup (startup), periods
     - at most 3
     - 1.01
     - 0.04
     - 0.30
     - 0.84
     - 0.60
     - 0.39
   * - stability (stab, code 32 and code 63 with FM), deg
     - at least 45
     - 180
     - 180
     - 180
     - 180
     - 180
     - 180
   * - x_loop_peak (stab, both states), dB
     - at most -6
     - -14.1
     - -10.9
     - -10.7
     - -15.2
     - -9.1
     - -17.1
   * - trip window peak (stab, no row), dB
     - none
     - -7.7
     - -3.1
     - -1.3
     - -2.9
     - -1.0
     - -9.3
   * - R (rtc), kOhm
     - none
     - 32.00
     - 25.73
     - 25.73
     - 32.00
     - 32.21
     - 25.77
   * - fm_zero (fm_static), %
     - within 0.05
     - 0.0084
     - 0.0057
     - 0.0068
     - 0.0077
     - 0.0057
     - 0.0098
   * - fm_off (fm_static), %
     - within 0.05
     - -0.0035
     - -0.0006
     - 0.0004
     - -0.0049
     - -0.0002
     - -0.0033
   * - fm_linearity (fm_sweep), %
     - at most 1
     - 0.569
     - 0.380
     - 0.408
     - 0.395
     - 0.323
     - 0.442
   * - fm_sensitivity (fm_sweep), kHz/uA
     - 15.57 to 19.03 at tt
     - 13.99
     - 21.45
     - 21.11
     - 14.35
     - 14.58
     - 20.53
   * - fm_edge (fm_sweep), %
     - at most 1
     - 0.242
     - 0.156
     - 0.177
     - 0.089
     - 0.157
     - 0.446
   * - fm_duty (fm_sweep), %
     - 47 to 53
     - 49.86
     - 50.23
     - 50.01
     - 50.37
     - 50.20
     - 50.52
   * - fm_step (fm_step), %
     - within 1
     - -2.24
     - -2.62
     - -2.61
     - -2.16
     - -0.95
     - -4.91

Every block works at every crossing, and every figure is inside its row but fm_step, which misses at the locked
corners too (R26). fm_sensitivity follows RC and the currents, as the frequency does, and its limit holds at tt
alone. The closest span ends are code 0 at ff, -40 C (0.72 % below 1.25 MHz) and code 63 at ss, 125 C (1.35 %
above), as before. om_swing reads 0.202 % at ss, 125 C, the most of any crossing, at 16 uA; the crossings ran the
dvccta bench at 16 uA only.

With the DAC, fm_input, R and C drawn, every bench ran once more at the six crossings on the folded extractions of
all five drawn cells (``make crossings`` on commit 2b343d0). The dvccta and levels benches hold no drawn cell and
read as in the table above, and the rtc bench reads the same R, because the extraction of timing_r adds no
resistance. The figures that moved:

.. list-table::
   :header-rows: 1
   :widths: 22 10 11 11 11 11 11 11

   * - Figure (bench)
     - Limit
     - ss, 125 C, 3.0 V, wcs
     - ff, -40 C, 3.0 V, bcs
     - ss, -40 C, 3.0 V, bcs
     - ff, 125 C, 3.6 V, wcs
     - ss, -40 C, 3.6 V, VDDL 1.08 V
     - ff, 125 C, 3.6 V, VDDL 1.08 V
   * - span_code0 (osc, code 0), MHz
     - at most 1.25
     - 0.8222
     - 1.2369
     - 1.2271
     - 0.8285
     - 0.8269
     - 1.2215
   * - span_code63 (osc, code 63), MHz
     - at least 1.25
     - 1.2636
     - 1.9064
     - 1.8855
     - 1.2839
     - 1.2848
     - 1.8756
   * - duty (osc, codes 0 and 63), %
     - 47 to 53
     - 49.67 to 49.77
     - 50.04 to 50.22
     - 49.90 to 49.95
     - 49.98 to 50.25
     - 50.02 to 50.19
     - 50.15 to 50.43
   * - startup (startup), periods
     - at most 3
     - 0.04
     - 0.19
     - 0.38
     - 0.01
     - 0.94
     - 0.71
   * - dac_step (dac), %
     - at most 1.0
     - 0.955
     - 0.948
     - 0.951
     - 0.953
     - 0.951
     - 0.953
   * - x_loop_peak (stab, both states), dB
     - at most -6
     - -14.0
     - -10.9
     - -10.7
     - -15.1
     - -9.1
     - -17.1
   * - fm_zero (fm_static), %
     - within 0.05
     - -0.0074
     - 0.0056
     - 0.0065
     - 0.0073
     - 0.0067
     - 0.0089
   * - fm_off (fm_static), %
     - within 0.05
     - -0.0203
     - -0.0011
     - -0.0002
     - -0.0063
     - -0.0000
     - -0.0073
   * - fm_linearity (fm_sweep), %
     - at most 1
     - 0.495
     - 0.378
     - 0.384
     - 0.394
     - 0.310
     - 0.412
   * - fm_sensitivity (fm_sweep), kHz/uA
     - 15.57 to 19.03 at tt
     - 13.93
     - 21.38
     - 21.04
     - 14.31
     - 14.54
     - 20.46
   * - fm_edge (fm_sweep), %
     - at most 1
     - 0.247
     - 0.164
     - 0.185
     - 0.084
     - 0.149
     - 0.438
   * - fm_duty (fm_sweep), %
     - 47 to 53
     - 49.85
     - 50.22
     - 50.00
     - 50.36
     - 50.19
     - 50.51
   * - fm_step (fm_step), %
     - within 1
     - -2.30
     - -2.67
     - -2.67
     - -2.21
     - -0.98
     - -4.97

Every figure is inside its row but fm_step, which misses at the locked corners too. The closest span ends are
now code 0 at ff, -40 C, 1.2369 MHz (1.05 % below 1.25 MHz), and code 63 at ss, 125 C, 1.2636 MHz (1.09 %
above). f fell by 0.2 to 0.3 % at both ends, as it did at tt, so the margin at code 0 grew from 0.72 % and the
one at code 63 shrank from 1.35 %.

With the level shifters and the top drawn, every bench ran once more at the six crossings, on the whole folded
extraction where a bench holds the top and on the blocks' own extractions otherwise, after the rhigh share, the
narrower DVCCTA sources and R's 0.9 % lengthening (``make crossings`` on commit e5a0eb6, 15.9 minutes on 7 runs
at a time). The dac and dvccta benches read as in the table above within 0.01 points, and R reads 32.17, 25.94,
25.94, 32.17, 32.82 and 25.71 kOhm with the larger rhigh share.

.. list-table::
   :header-rows: 1
   :widths: 22 10 11 11 11 11 11 11

   * - Figure (bench)
     - Limit
     - ss, 125 C, 3.0 V, wcs
     - ff, -40 C, 3.0 V, bcs
     - ss, -40 C, 3.0 V, bcs
     - ff, 125 C, 3.6 V, wcs
     - ss, -40 C, 3.6 V, VDDL 1.08 V
     - ff, 125 C, 3.6 V, VDDL 1.08 V
   * - span_code0 (osc, code 0), MHz
     - at most 1.25
     - 0.8234
     - 1.2350
     - 1.2253
     - 0.8290
     - 0.8172
     - 1.2318
   * - span_code63 (osc, code 63), MHz
     - at least 1.25
     - 1.2665
     - 1.9063
     - 1.8854
     - 1.2879
     - 1.2722
     - 1.8939
   * - duty (osc, codes 0 and 63), %
     - 47 to 53
     - 49.69 to 49.77
     - 50.04 to 50.23
     - 49.91 to 49.97
     - 50.17 to 50.27
     - 50.03 to 50.22
     - 50.16 to 50.45
   * - supply current (osc, codes 0 and 63), mA
     - 0.7 at tt
     - 0.393 to 0.428
     - 0.403 to 0.435
     - 0.396 to 0.426
     - 0.412 to 0.443
     - 0.409 to 0.440
     - 0.412 to 0.443
   * - capacitor swing about VMID (osc, code 63), mV
     - Y range 400 (R21)
     - +362.7, -360.0
     - +297.0, -292.7
     - +296.8, -292.0
     - +366.9, -364.2
     - +368.8, -364.9
     - +303.7, -300.4
   * - startup (startup), periods
     - at most 3
     - 1.08
     - 0.08
     - 0.26
     - 1.04
     - 0.82
     - 0.58
   * - level_up_function (levels)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - level_down_skew (levels), ns
     - within 1
     - 0.223
     - -0.113
     - 0.166
     - 0.123
     - 0.281
     - 0.239
   * - x_loop_peak (stab, both states), dB
     - at most -6
     - -15.7
     - -12.5
     - -12.2
     - -17.1
     - -10.8
     - -18.9
   * - trip window peak (stab, no row), dB
     - none
     - -7.1
     - -2.7
     - 0.8
     - -6.7
     - 3.1
     - -10.9
   * - fm_zero (fm_static), %
     - within 0.05
     - 0.0060
     - 0.0071
     - 0.0078
     - 0.0061
     - 0.0070
     - 0.0088
   * - fm_off (fm_static), %
     - within 0.05
     - -0.0057
     - -0.0006
     - -0.0000
     - -0.0061
     - -0.0002
     - -0.0054
   * - fm_linearity (fm_sweep), %
     - at most 1
     - 0.522
     - 0.360
     - 0.379
     - 0.380
     - 0.310
     - 0.408
   * - fm_sensitivity (fm_sweep), kHz/uA
     - 15.57 to 19.03 at tt
     - 13.98
     - 21.46
     - 21.10
     - 14.41
     - 14.46
     - 20.72
   * - fm_edge (fm_sweep), %
     - at most 1
     - 0.270
     - 0.179
     - 0.203
     - 0.088
     - 0.156
     - 0.451
   * - fm_duty (fm_sweep), %
     - 47 to 53
     - 49.88
     - 50.24
     - 50.03
     - 50.38
     - 50.22
     - 50.54
   * - fm_step (fm_step), %
     - within 1
     - -2.32
     - -2.65
     - -2.67
     - -2.19
     - -0.94
     - -5.03

Every figure is inside its row but fm_step, which misses at the locked corners too. The closest span ends are code
0 at ff, -40 C, 1.2350 MHz (1.20 % below 1.25 MHz) and code 63 at ss, 125 C, 1.2665 MHz (1.32 % above), where R
was centred. startup reads 1.08 periods at ss, 125 C, the most of any crossing. The trip window, held by no row,
peaks above unity at the two cold ss crossings (R13).
