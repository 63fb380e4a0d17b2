Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding
below is a case worked through the plan that failed, with its fix and the test or run that covers it. A second
review of the plan, also made by reading alone, added cases 11 and 12. The status gives what the named run
showed on the first transistor-level macro (schematic with estimated wire loads).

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
     - Met: ss code 63 1.2778 MHz, ff code 0 1.2231 MHz (``make span``); ss 125 C code 63 1.2643 MHz, ff -40 C code 0 1.2345 MHz (osc with ``--at temp``).
   * - R2
     - VMID return currents moved the thresholds: with C returned to VSS, the X currents and I2 stepped VMID behind 200 Ohm and f at tt fell to 1.183 MHz.
     - major
     - C and R both return to VMID, so a VMID step moves the capacitor and the threshold node together.
     - osc at tt, code 32, with VMID through 200 Ohm and through 1 Ohm (``make vmid``); they must agree within 0.3 %.
     - Met: 1.2823 MHz against 1.2847 MHz, 0.19 % apart (``make vmid``). The first macro read 0.61 %; the Z clamps now return their current to the rails and VMID has 9.5 pF of on-chip decoupling (design notes, VMID source impedance).
   * - R3
     - The reference DVCC's X and Z stages are class A with a driven PMOS pull-up, which tied to VMID sources about 1 mA, and a rail-to-rail Z costs 3 to 3.6 ns a flip.
     - major
     - X tied to VMID directly, both directions of the X and Z branches limited by a PMOS limiter and an NMOS sink, Z clamped about VMID by two followers whose gates are on VMID (first two PMOS diodes, which returned the clamp current to VMID; see R2), the Schmitt state taken out through its own buffer.
     - dvccta bench at every corner (rows x_current and z_current, at most 30 uA), and its ramp delay at 1.1 and 1.9 V/us at 3.0 and 3.6 V.
     - Met: largest X current 20.5 uA and Z current 21.4 uA over the corners (rows x_current and z_current), 19.9 uA at ff and 3.6 V (``make dvccta``). Ramp delay 6.12 and 5.34 ns at 3.0 V, 5.89 and 5.16 ns at 3.6 V, at 1.1 and 1.9 V/us (dvccta bench, tt, ``--at vdd=3.0,3.6 --at slew=1.1e6,1.9e6``).
   * - R4
     - R drift and the Y input range were budgeted at typical R only; at bcs the rhigh share is smaller and R rises 0.72 % at 125 C, and at ss the inputs reach VMID plus 0.353 V.
     - major
     - rhigh share near 7.7 %, R drift budget 0.75 %, Y range VMID plus or minus 0.40 V at 3.0 V, ss, -40 C.
     - R alone at tt, ss and ff over -40, 27 and 125 C (``make rtc``); drift at ff, 125 C; the DVCCTA's delay with Y2 at VMID plus or minus 0.40 V at ss, -40 C, 3.0 V.
     - Met: R moves at most +0.61 % (ss passives, -40 C), +0.46 % (tt, -40 C) and +0.43 % (ff passives, 125 C) from 27 C (``make rtc``); drift at ff, 125 C is 0.97 % at 3.0 V and 0.79 % at 3.6 V (drift row, sign-off run). The delay at VMID plus and minus 0.40 V was 5.33 and 5.53 ns against 5.32 and 5.52 ns at VMID (a copy of the dvccta bench at ss, run before the Z clamps were changed and not run since).
   * - R5
     - The start-up row had no reference time at ss, where the pin settles at 2.9995 V and a 3.0 V crossing never fires, and a lone late edge could read as start-up.
     - blocker
     - t0 where the source reaches the smaller of 3.0 V and vdd; the first of four full-swing edges whose periods lie within 5 % of the settled period; IBIAS follows the ramp.
     - startup bench at every corner (row startup); tests of the start-up measurement in tests/test_startup.py. A planted copy with I1 forced to zero comes with the faults.
     - Met: the startup row prints a value at every corner. The planted fault is not built yet and stands in signoff/pending.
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
     - Not built yet: the trim search stands in signoff/pending.
   * - R8
     - The CPU estimate left out planted faults and start-up, so the whole run came to 25 to 43 minutes on 8 cores before layout and flow.
     - major
     - A table of runs in the plan, faults aimed at three-point rows, drift at 4 transients a point, CI aiming at 30 minutes.
     - The CI log records the whole run's time and the number of simulations of each bench.
     - Partly met: one macro transient takes 37.3 s of user CPU on one core (``make tb``, tt, the whole command), and the CI log prints the run's time (983 s on 8 cores) and the number of simulations of each bench. No fault is planted yet.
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
     - osc with 300 samples at codes 0 and 63 outside CI (``make mc``), compared with the 30-sample figure of the duty row.
     - The duty row reads 49.76 % to 50.41 % (mean minus and plus 3 sigma, 30 samples, codes 0 and 63, sign-off run), 0.41 points from 50 % at worst. ``make mc`` has not been run yet.
   * - 11
     - Mirror mismatch allowed by the duty budget exceeds the trim-span margin: a source and sink error that the duty row accepts moves the average of I1, and with the I2 mirrors and the DAC the frequency error outruns the span margin at code 63, ss, and code 0, ff.
     - major
     - Budget the 3-sigma I1/I2 error inside the span margin (about 2 % at each end): DAC ratio 0.5 %, each DVCCTA's average O- current 1.2 %. The transconductance mirrors were lengthened for it.
     - Rows ta_mean_integrator and ta_mean_schmitt (dvccta bench, 30 samples, at most 1.2 %), the DAC's I1/I2 ratio from 30 seeds, and osc with 30 samples at ss code 63 and ff code 0 (``make span-mc``).
     - Met: ss code 63 reads 1.2683 to 1.2857 MHz over 30 samples (sigma 0.38 %), ff code 0 reads 1.2155 to 1.2305 MHz (sigma 0.33 %), so every sample lies on its side of 1.25 MHz with at least 1.4 % to spare (``make span-mc``). The rows ta_mean_integrator and ta_mean_schmitt read 0.618 % and 0.793 % (mean and 3 sigma, 30 samples, sign-off run).
   * - 12
     - DAC step and monotonicity were checked only with perfectly matched units; at a unit sigma of 2 % the 0-to-1 and 15-to-16 steps exceed 1 % at 3 sigma.
     - major
     - Unit sources of 1.2u/12u (14.4 um2, about 0.8 % sigma) with fingered groups of them.
     - Rows dac_step_mismatch and dac_monotonic_mismatch (dac bench, 30 samples, every sample within limits).
     - Met: largest step 0.969 %, smallest 0.584 % over 30 samples at tt (sign-off run).
