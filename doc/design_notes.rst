Design notes
============

Each entry is a failure met while building the first transistor-level macro, with its cause and the fix
that was made. Figures name the bench and corner that gave them.

Comparator delay
----------------

The first DVCC had a ramp delay of 12.3 ns (dvccta bench, tt). The X and Z drivers balanced 0.2 to 0.5 V away
from the point where the first stage balanced, so Z waited for the first stage to slew. Limiter replicas were put
in series with the first stage's mirror load, and the drivers were made copies of the load devices, which brought
the delay to 9.9 ns.

A single high-gain first stage then lagged a ramp by about 3.4 ns because of its one dominant pole. It was
split into a diode-loaded input stage with a gain of about 3 and a mirror-loaded gain stage, with 0.45 um
channels and a 30 uA input tail. The delay fell to 5.5 ns at a cost of about 20 uA.

Transconductance stage
----------------------

The O- current read 1.7 % low (dvccta bench, tt), because the 1:1 copy of the bias diode had 0.6 V on its drain
while the diode had 1.0 V. The copy's cascode gate is now set by two stacked diodes, which hold the copy's drain
near the diode voltage. The error fell to -0.3 %.

With the bias pin diode and its copy at w=4u l=2u, the average of sourced and sunk O- current spread 5.0 %
(integrator) and 7.0 % (Schmitt) at mean plus 3 sigma (30 samples, tt). That pair carried most of the spread.
At w=8u l=8u the rows ta_mean_integrator and ta_mean_schmitt read 2.2 % and 2.7 % against their 1.2 % limit
(dvccta bench, 30 samples, tt). The static mirrors of the stage were then lengthened, because at a fixed current
strong-inversion mismatch falls with L, and widened only as far as headroom allows: the pin diode and its copy to
w=16u l=30u, the PMOS sources to w=28u l=12u ng=4, the sink diode to w=26u l=22u ng=4 and the tail to w=52u
l=22u ng=8. A first sizing (sink at l=18u) gave 0.717 % and 0.892 %, and the sink pair, still the largest term,
went to l=22u. The rows now read 0.618 % and 0.793 %, and the source/sink difference 1.0 %. The pin reads
1.393 V at ss and 16 uA, under the DAC's compliance.

The higher source overdrive left the PMOS sources 0.42 V across them at ss against a 0.41 V saturation voltage.
The cascode bias diode went from l=3u to l=4u, which lowers the cascode gate by about 0.15 V.

The larger gates (3684 um2 of mirror gate a DVCCTA, from 776 um2) bring the bias lines up 0.7 to 0.9 us later
after power-up. The osc window, which started at 3 us, then read +0.25 % in frequency and -0.54 % in duty cycle at
tt, code 32, against a window at 9 us. The window now starts at 5 us, where it agrees with the 9 us window within
0.003 %.

Bias and trim DAC
-----------------

The first reference had a separate gate diode for the PMOS cascodes, which left the reference cascode with 13 to
30 mV across it, so the reference source sat 0.1 V away from the output sources. The reference is now a stack of
diode-connected unit sources and cascodes, whose drops set the cascode gate.

A PMOS trim select switch, with its body at VDD, conducted only once the bit node reached about 1.49 V, which
cut the cascode margin to 0.47 V at ss. The select and dump switches are NMOS with 2 V of gate drive and drop
4.5 mV.

At -40 C every operating point of the DC sweep failed plain Newton iteration and needed gmin stepping, so the ss
run of the dac bench took over 25 minutes. The bench runs with ``option noopiter`` and finished in 48 s with the
same figures. A failed operating point that ngspice completes by its transient fallback is caught by a 0 V
meter in series with the 1 pF shunt of the bias source, whose current must be zero.

The first DAC was drawn in the netlist as 340 repeated unit subcircuits (680 transistors). A macro transient of
6 us then took 82 to 90 s of one core. The unit groups are now single devices with one finger per unit (105 for
the base, 32 to 1 for the bits, 83 for the reference, I2 and the DVCC biases), each with one mismatch draw scaled
by its whole area, and the same transient takes about 16 s.

Whole-macro simulation
----------------------

ngspice did not find the operating point of the whole macro: gmin stepping and source stepping failed, the
resistor segments' inner nodes went singular, and the transient fallback stopped with a timestep too small. The
core alone and the DAC alone converged, and the two together, unconnected in one deck, did not. The osc and
startup benches therefore start from zero and ramp the supplies (200 ns in osc, 10 us in startup), and osc
measures three periods once the bias lines (the DAC's gate lines alone are about 35 pF) have settled. ``rshunt=1e12`` (1 pA/V
on every node) is set for all simulations.

An early osc window started at the second rising edge after power-up and read 1.284 MHz and 40 % duty cycle at
tt, where the settled oscillator ran at 1.223 MHz and 50 %. The window was moved to 3 us, and later to 5 us (see
the transconductance stage).

Transients stopped at random flips with a timestep too small at node vdd, at different points for every option
set tried (trap or gear, reltol 1e-3 or 1e-4, relaxed vntol and abstol, a smaller maximum step). The step
collapsed from 0.6 ns to 1e-21 s in one go, at states where no node moved faster than 0.2 V/ns, and removing
any of several unrelated elements (the decoupling, the clock load, level_down) moved the failure elsewhere, so
no single device was found at fault. With ``trtol=1`` all 18 runs of a test set (tt, ss and ff, codes 0, 32 and
63, gear and trap) completed. One later run at ff, -40 C, 3.3 V (a drift point) still failed with gear. Trap with
``trtol=1`` then completed that point and 26 more runs of the drift and startup sets, at 21 s of one core a run
on average against 29 s for gear with ``trtol=0.5``, so every simulation runs with
``method=trap reltol=1e-4 trtol=1 rshunt=1e12``. The top level also carries on-chip MOS decoupling (1.8 pF on
VDD and 1.3 pF on VDDL at 1 MHz, tt).

``.meas`` in netlist form cannot take a window from an earlier measure, so the osc bench measures in a
``.control`` block.

Frequency centring
------------------

With I1(0) = 12.2 uA and I2 = 10 uA the macro ran at 1.223 MHz at tt and code 32, because the loop delay is
about 10 ns a flip rather than the 6 ns planned. I2, the DVCC biases and the reference were set to 82 units,
which gave 1.2975 MHz at tt and put ff at code 0 at 1.2397 MHz, only 0.8 % below 1.25 MHz. With 83 units the
span reaches 1.2783 MHz at ss, code 63, and 1.2252 MHz at ff, code 0 (osc bench), which is 2.3 % and 2.0 % of
margin, and tt at code 32 runs at 1.2824 MHz. I1(0) is then 105 units of 0.1205 uA, 12.65 uA. After the
transconductance mirrors were resized, ``make span`` gives 1.2778 MHz at ss, code 63, and 1.2257 MHz at ff,
code 0, and the crossings give 1.2672 MHz at ss, 125 C, code 63, and 1.2344 MHz at ff, -40 C, code 0.

The fix for the VMID source impedance (below) raised the frequency by about 0.45 % (1.2886 MHz at tt, code 32,
``make vmid``) and left ff at -40 C, code 0, at 1.2406 MHz, 0.75 % below 1.25 MHz, with a 30-sample frequency
sigma of about 0.33 % (``make span-mc``). The four rppd segments of R went from l=26.6u to l=26.75u, which raises
R by 0.46 % to 30.117 kOhm at tt and 27 C (``make rtc``). ``make span`` then gives 1.2778 MHz at ss, code 63,
and 1.2231 MHz at ff, code 0, 2.2 % of margin at each end; the crossings give 1.2643 MHz at ss, 125 C, code 63,
and 1.2345 MHz at ff, -40 C, code 0 (osc with ``--at temp``).

VMID source impedance
---------------------

At tt, code 32, the macro ran at 1.2829 MHz with VMID through 200 Ohm and at 1.2907 MHz through 1 Ohm, 0.61 %
apart against the 0.3 % that the design review allows (``make vmid``). In copies of the two decks that saved
the inner nodes, the thresholds (threshold node less VMID, in the middle of each phase) agreed within 0.3 mV and
the ramp slopes agreed within 0.1 %; the capacitor overshot its threshold by about 2 mV more at 200 Ohm, about
1.2 ns more a flip. The current into the VMID pin reversed between -100 and +90 uA at every flip and stepped
VMID by 36 mV: the Z clamps (15 uA each way in each DVCCTA), the X ports, I1 and I2. The threshold node follows
such a step only through R and its own capacitance, a few ns, while the capacitor follows at once.

Three copies of the 200 Ohm deck were run for diagnosis only, outside the project: with the Z clamps returned to
an ideal 1.65 V source the macro ran at 1.2866 MHz; with the X ports returned to it, at 1.2724 MHz, further
away, so the X step partly offsets the rest; with an ideal 20 pF on VMID, at 1.2879 MHz.

The Z clamps are now followers with their gates on VMID (an NMOS from VDD for the low clamp, a PMOS to VSS for
the high clamp), so their current goes to the rails and VMID carries only gate charge, and the top level has
9.5 pF of MOS decoupling on VMID (sg13_hv_nmos, 2200 um2, value from an AC run at 1.65 V, tt). ``make vmid``
then gave 1.2886 against 1.2911 MHz, 0.19 %, and after the R change above 1.2823 against 1.2847 MHz, 0.19 %.
The supply current rose from 0.432 to 0.447 mA at tt, because the low clamps now draw their current from VDD.

Jitter estimate
---------------

The jitter bench estimates period jitter at 357 ps at tt, 387 ps at ss and 326 ps at ff, against the 200 ps
stretch goal (``signoff sim signoff/aboard_tick.toml jitter --corner tt,ss,ff``). At tt the noise at the
threshold node is 557 uV after weighting and the comparator's input noise 240 uV, at a ramp slope of
1.70 V/us. The plan's 0.2 mV counted the resistor's noise alone; the current noise of I2 and its mirror chain,
which R turns into threshold noise, is the likely rest, but no recorded run has broken the 557 uV down by source
yet. The miss stands in signoff/pending. At ss
the bench's operating point was found only by ngspice's transient fallback; the null current at the X input
(53 nA) shows that the point it found is balanced.

DAC step under mismatch
-----------------------

With 200 mismatch samples at tt the dac bench gave a largest step of 1.0172 % in sample 98, while the other
samples stayed at or under 0.9446 % (``signoff sim signoff/aboard_tick.toml dac --corner tt --samples 200``,
commit 66c68c7). The failing step was the carry from code 7 to code 8. At the carry into code 2^k the step
weighs bit k against every lower bit, so it carries the mismatch of 2^(k+1) - 1 units, and in sample 98 bit 3
was drawn 3.3 sigma low and bit 2 2.4 sigma high. That is an ordinary tail of a Gaussian draw, not a bad
operating point, and with 14.4 um2 units the 3-to-4 and 7-to-8 steps sat only 3.6 and 3.9 sigma under 1 %.

The bit sources now use two 1.2u/23.75u fingers a unit, four times the gate area of a base unit, which halves
their sigma. Two fingers at l=24u carried 1.1 % less than one base unit (dac bench on a copy of the cell at
l=24u, run before commit b5c38a0), so l was trimmed to 23.75u. The base, the reference and the cascodes are
unchanged, and I1 moved by at most 0.06 % (dac bench at tt, ss and ff, codes 0, 32 and 63, commits 66c68c7 and
0d84b4c). Over 200 samples at tt the largest step then read 0.962 % (sample 113) and the smallest 0.590 %
(sign-off run, commit 43a0055), and with seed 2 0.963 % and 0.593 % (dac bench at tt, 200 samples, ``--seed 2``,
commit 0d84b4c). Without mismatch the step reads 0.952, 0.951 and 0.953 % at tt, ss and ff (dac bench, commit
b5c38a0). Both DAC mismatch rows now run 200 samples, because the bench is a DC sweep.

The larger bit devices add about 13 pF to the gate line pg, which comes up later after power-up. The osc
window at 5 us then read 0.022 % above a window at 10 us at tt, code 32 (osc bench, commit b5c38a0).

The dac bench checks that each operating point is a true one by the current in the 1 pF shunt of the bias source,
which must stay under 1 pA. At ss this current read 0.999 pA in one run while the bit sources were resized, just
inside the threshold (the bench does not print it, and that run's log was not kept). A point that crosses it
fails the bench and is not read as a pass.

Start-up measurement
--------------------

With I1 forced to zero the clock never settles, and the start-up measurement printed no figure and exited with
an error, which signoff counts as a failed run rather than a failed row, so a dead oscillator could not be told
from a broken bench. A well-formed run with no four settled edges now prints the run's length after the supply
crossing in periods of 800 ns (the period at 1.25 MHz), with ``periods_lower_bound = 1`` beside it, so the
startup row fails with a figure. A missing or garbled waveform, a short run and a supply that never arrives still
exit with an error (tests/test_startup.py). The planted fault, which misspells the core's i1 connection at the
top level, read 8.64, 7.50 and 9.58 periods at tt, ss and ff (``signoff run signoff/aboard_tick.toml --only
faults``, commit 1673852).

X loop on VMID
--------------

Both DVCCTAs drive their X outputs into VMID, and VMID reaches every input of both: the x pair's sense (XS) and
reference inputs, the integrator's Y2, and through R and C the threshold node and the capacitor. Each XS was
first taken out of osc_core as a port and the loop broken there with a voltage injection (stab bench at tt,
commit e7ae7cf, and a copy with the second resistance at 1 kOhm). The return ratio at XS read about unity (0.02
to 0.17 dB) at the trip point of either DVCCTA, at 200 Ohm and at 1 kOhm alike, and about 20 dB at 400 Ohm with
the integrator 0.1 to 0.5 mV from its trip point. XS and the x pair's reference input sit on the same net, so
with XS held the reference input alone closes a positive loop L, and the return ratio at XS is L / (1 - L). It
measures that inner loop, not the margin of the macro.

Each X output is therefore a port of osc_core as well, joined to VMID at the top level, and the stab bench breaks
the loop at the joined X outputs with Middlebrook's double injection, which takes in every return path. With the
X branch at its first size (sink 15 uA, limit 30 uA) the loop's gain was -46 dB or less at low frequency, because
the x pair's two inputs cancel, but peaked near 30 MHz at -4.3 dB at ss with VMID through 200 Ohm, and at +1.7 dB
with a crossover at tt through 1 kOhm (stab bench with the X branch at its first size, run before commit
786dddf). The peak comes from the integrator's Y1, which follows VMID through R and the capacitance of the
threshold node, a lag of a few ns, while Y2 sits on VMID itself. The forward path of that loop is the X current
into VMID, which the macro never uses, because the x pair's feedback is cancelled by its reference input. More
VMID decoupling (19 and 28.5 pF, in copies of the bench run before commit 786dddf) lowered the peak at 1 kOhm by
7 dB at tt but only by about 3 dB at ss. The X branch now runs at a sixth of the Z branch (sink 2.5 uA, limit 5
uA, driver 0.5u/0.45u), which lowers the loop's peak by about 15 dB, cuts the X step on VMID, and removes gate
load from the gain stage. The ramp delay fell from 5.47 to 5.03 ns and the largest X current from 20.4 to 3.1 uA
(dvccta bench at tt, commits e7ae7cf and 0d84b4c), and the macro runs 0.4 % faster (1.2824 against 1.2875 MHz,
osc bench at tt, code 32, commits e7ae7cf and 0d84b4c).

The stab bench holds the relaxation loop at static points 100 uV to 3 mV from each DVCCTA's trip point, where the
X stage is linear and Z rests on a clamp. The loop now has no crossover at any of them, at 200 Ohm or at 1 kOhm,
and its largest gain is -13.2 dB at tt, -10.0 dB at ss and -17.4 dB at ff (``make stab``, commit 786dddf). The
same bench gave -8.0 dB at ss with VMID through 2 kOhm (stab bench at ss with ``--at rvmid_max=2000``, commit
0d84b4c).

Within about 50 uV of the integrator's trip point Z leaves its clamps, and the O- current, which returns to VMID
through C, closes a second loop through the integrator's inputs on VMID with high gain. The bench prints these
points apart (trip_pm_deg, trip_peak_db) and no row holds them: at ss with VMID through 1 kOhm the X loop there
peaks at +20.7 dB with a 23 degree margin near 95 MHz, and at tt and ff it stays at or below -4.0 dB (``make
stab``, commit 786dddf). The integrator crosses that window in a flip, while Z swings between its clamps in about
2 ns. In the osc bench at ss, code 32, with VMID through 1 kOhm and VMID and the integrator's Z saved (a copy of
the deck), Z moved from one clamp to the other with no ring, and VMID moved between +31 and -32 mV about its
mean, settling with the 9.5 ns time constant of its source and decoupling. The frequency moved 0.10 % between 200
Ohm and 1 kOhm at tt, ss and ff (osc bench, code 32, ``--at rvmid=200,1000``, commit 0d84b4c: 1.2875 against
1.2862 MHz at tt). The trip window stays open in the design review.

Jitter after the X loop changes
-------------------------------

The jitter stretch row read 326 to 387 ps over tt, ss and ff on commit 9095d27 and reads 384 to 442 ps on
commit 43a0055 (jitter bench, sign-off runs), after XS and X became ports of osc_core and the X branch was cut
to a sixth. The rise has not been traced: the noise at the comparator inputs has not been broken down by
source, and no copy of the bench with the X branch at its first size was run on the new ports. The row was
missed before and is missed now; it stays in signoff/pending.

Drawn core
----------

osc_core is drawn by layout/osc_core.py, which places the DVCCTA cell of layout/dvccta.py twice, side by side,
with the state buffer, the rail stage and the output inverters in one row above a routing channel. Every device
is a PCell of the kit. Device rows alternate with channels of horizontal Metal3 tracks, and each source, drain
and gate reaches its net's track by a Metal2 line straight up from the device. Metal4 lines join channels and
carry the DVCCTA's ports to the level above. The scripts list every device's nets, the tracks of each channel
and the place of every Metal4 line, and the DVCCTA script checks its track table against the nets that each
channel holds.

The matched devices of each DVCCTA are split into equal units with a dummy at both ends of every row:

.. list-table::
   :header-rows: 1

   * - Devices
     - Unit
     - Arrangement
   * - source_ref, source_out, source_tail
     - 7u/12u, 4 each
     - two rows, ABCCBA over CBAABC
   * - sink_diode, sink_tail (1:2)
     - 6.5u/22u, 4 and 8
     - four rows of T D T, the diode units in the centre column
   * - ta_diode, ta_copy
     - 8u/30u, 2 each
     - cross-quad, AB over BA

The gate lines of the three arrays (source_gate, sink_gate, ita) run on the cell's centre line, about which the
arrays are symmetric. A substrate guard ring runs round each DVCCTA, with p ties under every NMOS row and n ties
under every PMOS row. xclamp_high keeps its bulk on Z, so it sits in a well of its own, 1.8 um from the main
well. The core is 262 by 161.66 um (42355 um2, lvs figure of ``signoff run signoff/osc_core.toml``, commit
dff940c). The largest distance from N+ active to a substrate tie is 9.65 um against the 20 um of LU.b, and no
space beside a wide line is below its limit (tools/layout_rules.py on the same GDS).

Extraction slowed the oscillator by 4.0 %. At tt, code 32, the macro ran at 1.2875 MHz on the schematic with
estimated wire loads (sign-off run, commit 43a0055) and at 1.2297 MHz on the first extracted core, whose channel
tracks were on a 0.5 um pitch (osc bench at tt, a working copy of commit dff940c). Copies of that run's extracted
netlist with parts of the wiring capacitance removed gave these frequencies:

.. list-table::
   :header-rows: 1

   * - Wiring capacitance removed
     - Frequency (MHz)
   * - none
     - 1.2297
   * - all of it
     - 1.3160
   * - on gain_out of both DVCCTAs (24 fF each)
     - 1.2582
   * - on Z and the Z-stage nodes (z, load, load_top, out_top, z_limit)
     - 1.2577
   * - on pre_a and pre_b
     - 1.2426
   * - on vc and vr
     - 1.2487
   * - on sink_gate
     - 1.2397
   * - on source_gate
     - 1.2326

The loss is the comparator's loop delay, not a change of R, C or the currents. Most of the wiring capacitance of
the gain stage is coupling between a device's own gate, source and drain lines, which run 0.21 um apart up to
the channel, and between neighbouring tracks. A 1.0 um track pitch recovered 0.5 % (1.2355 MHz, osc bench at
tt, commit dff940c). With that layout, ss at code 63 ran at 1.2267 MHz, below 1.25 MHz, and ff at code 0 at
1.1726 MHz (osc bench, commit dff940c). The four rppd segments of R went from l=26.75u to l=25.6u and the rhigh
head from l=3.2u to l=3.06u, 4.3 % less R with the same rhigh share, which gave 1.2865 MHz at tt, code 32, 1.2844
MHz at ss, code 63, and 1.2256 MHz at ff, code 0 (osc bench, commit 1ff324b). The margins at the span ends are
2.8 % and 2.0 %, as on the schematic before drawing.

On the extracted core the stab bench finds no crossover at the points within about 50 uV of the integrator's trip
point either, with peaks of -5.0 dB at tt, -7.9 dB at ss and -10.2 dB at ff, where the schematic peaked at +20.7
dB at ss (sign-off run of commit 58479b7; X loop on VMID, above). The change has not been traced.

Stab bench memory
-----------------

Run at the four crossings side by side on the extracted core, the stab bench at ff, 125 C, 3.6 V was killed
(ngspice exit code -9) with its log warning of 6 GB of vectors, while the machine has 23 GB (stab bench with benches/crossings.toml at the
four crossings, commit 58479b7 with the drawn core added to that configuration). Every dc sweep and ac point of the bench is a plot of its own, 224 in a run, and each
held every node of the extracted core. The bench now saves only the seven vectors that it reads, and a run stays
near 40 MB. The figures at ss did not move (-8.7666 dB, 180 degrees, trip window -7.8674 dB, stab bench at ss
against the sign-off run of commit 58479b7).

Model
-----

model/aboard_tick_model.sv steps the capacitor voltage from reversal to reversal. Each half period is the time
to ramp from the last reversal to the threshold at I1 / C, plus the loop delay, and the capacitor reverses past
the threshold by what it ramped in that delay. The loop delay is a fixed part TD plus the time that the ramp
takes to build the comparator's overdrive, OVERDRIVE C / I1, at each threshold. With matched source and sink
currents the period is 4 R C I2 / I1 + 2 (TD_UPPER + TD_LOWER) + 2 C (OVERDRIVE_UPPER + OVERDRIVE_LOWER) / I1.

tools/model_fit.py fits every parameter at the run's corner on the configured netlists. benches/fit_dac.sp gives
the DAC's base and bit currents, benches/fit_rc.sp gives R in both current directions and timing_c from its
admittance at 1 MHz, and benches/fit_ramp.sp forces vc on the drawn osc_core with its DAC. Static holds give I1
as delivered at source and sink, and I2 through a meter in series with R. A small ramp gives the capacitance of
the vc node itself (about 107 fF at tt, added to timing_c). Five flips at the loop's own rate, at code 0 and then
at code 63, give the loop delay at each threshold, and slow ramps give the static thresholds and OFFSET.

The first fit took the reversal where the integrator current crosses zero on one ramp out of a static hold, and
the model ran 0.29 % fast at tt, code 32 (1.2903 against 1.2865 MHz). After each reversal the integrator's sink
current comes back about 2.5 % short and recovers over roughly 100 ns, and that charge never reaches C. The bench
now forces five flips in a row, so each measured flip has the history of the running loop, and the delay is
taken by charge from the threshold crossing to the point where the current would have carried the capacitor to
the other threshold.

With one loop delay fitted at code 32's rate the model was within 0.014 % at code 32 but +0.34 % at code 0 and
-0.38 % at code 63 at tt, and -0.46 % at code 63 at ff (model bench at tt, ss and ff, before commit 26b6c1d). The
loop delay falls as the current rises: the upper delay was 20.12, 19.01 and 18.27 ns at the rates of codes 0, 32
and 63 at tt. Flipping at code 0's and code 63's rates with the trim held at 32 still left -0.095 % at code 63,
because the upper delay follows the code's own current as well as the ramp rate (19.60 ns with the trim at 32
against 20.14 ns with the trim at 0). The bench now switches the trim between its two flip groups, and the model
holds TD and OVERDRIVE at each threshold. At ff the core's current followed the DAC's with a gain of -0.034 % at
code 0 and -0.230 % at code 63, which left -0.136 % at code 0 with one mean gain. The base current now takes the
gain at code 0, and the bits are scaled so that code 63 matches the core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model against transistors at codes 0, 32 and 63 (%)
     - TD_UPPER (ns), OVERDRIVE_UPPER (mV)
     - TD_LOWER (ns), OVERDRIVE_LOWER (mV)
     - C (pF)
   * - tt
     - -0.003, +0.008, -0.013
     - 15.118, 6.462
     - 13.516, 3.948
     - 10.120
   * - ss
     - -0.011, +0.006, +0.001
     - 16.504, 5.016
     - 13.970, 3.315
     - 11.123
   * - ff
     - -0.045, -0.058, -0.091
     - 14.528, 7.352
     - 13.414, 4.653
     - 9.124

These come from the model bench at each corner on the working tree before commit f097ff6, with SETTLE at 512
in the trim search's bench. The -0.09 % left at ff, code 63, was not traced. In the ramp bench the delivered I1
was still 0.44 % low 5 us after power-up and 0.07 % low at 6 us, so the fits start after 8 us.

At tt the first ramp run always stops with "timestep too small" at 22.04 us, during the slow upward threshold
ramp, and ff does so now and then. The script runs the ramp again with a step limit of 2 ns, and 1 ns if needed,
and only on that message.

Trim search settling
--------------------

The trim search lets each new code settle before its counting window opens. The code_step bench runs the macro
while its code changes from 32 to 31 (every bit flips) and then from 31 to 63 (bit 5 alone, the largest current
step), and prints every period. The period that holds the first step is 21 to 36 % longer than its neighbours
(970, 1146 and 873 ns at tt, ss and ff); why was not traced. From the first whole period after either step on,
every period is within 0.02 % of the settled one, and from the second within 0.01 % (code_step bench at tt, ss
and ff, commit f5172f9):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 31, settled (ns)
     - Code 63, settled (ns)
     - First period after the two steps (ns)
   * - tt
     - 782.75
     - 644.51
     - 782.70, 644.45
   * - ss
     - 947.23
     - 778.64
     - 947.18, 778.56
   * - ff
     - 643.39
     - 531.75
     - 643.36, 531.84

SETTLE is 128 reference cycles, 16 periods at 1.25 MHz. A settle error of 0.02 % over a few periods moves a
count of 1024 by far less than one edge.

The osc bench measures three periods from 5 us. At tt, code 32, those periods are 777.11, 777.38 and 777.44 ns,
and the period settles at 777.45 ns from 8 us on (the code_step deck with its code held at 32, 16 us, run by hand
in a scratch folder). The bench's frequency therefore reads 0.02 % high. This is well inside every row's margin
and was left as it is, because a later window would lengthen every osc run.

Trim search
-----------

rtl/trim_search.sv reuses counts that it has already taken. After the six bit trials the chosen code is always
the last trial that was kept, and the next code up is always the last trial that was rejected, so the comparison
of the two needs no further window. Only a search that rejects every bit counts code 0 in a window of its own. A
search takes six windows of 8192 + 128 reference cycles (5.0 ms at 10 MHz), or seven when code 0 is counted. The
nearer of the two codes is chosen by comparing the sum of the two counts with twice the target, which with the
shorter miss test took the block from 1016 to 884 generic cells in a yosys synthesis run while the search was written (not kept as a bench).

rst_n clears every flop at once and is released through a two-flop synchroniser, because a release near a clock
edge could free some flops a cycle before others. The release is then an ordinary path that static timing checks.

Icarus 13 evaluates ``$isunknown`` of a concatenation as true inside an ``if`` on known values, although
``$display`` of the same expression prints 0. The first reset test reported a false unknown output because of it,
and the benches use an xor reduction compared with ``1'bx`` instead. Icarus 13 also cannot read the specify blocks
of the kit's cell models, so the logic bench runs the reset test on the gate netlist with a run-time copy of the
models that leaves them out.

Flow
----

flow/run.sh takes the trim search through the kit's stock OpenROAD flow with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) libraries repaired together, a 5 % derate, and the settings of the flow notes of ``signoff help
closing`` for IHP (clock tree clusters of 8, tracks on the cells' grid, fill cells without decaps before detailed
routing, port delays taken from the built tree). Utilisation is 40 %. At 55 % the router took longer and the
flow 4 min 17 s in all against 3 min 33 s on two cores (flow bench on the flow scripts as first written, before commit d0b70f6). osc and rst_n
reach only their synchronisers, so each has a 5 ns bound on its wire and no hold check, and that bound gives the
worst setup slack. The final timing reads one parasitics file, extracted once by the flow, for both library
corners.

Trim steering
-------------

The period that held a trim code change was 21 to 36 % longer than its neighbours. A copy of the code_step
bench that saved the switch gates, the bit nodes, i1 and the capacitor (tt, commit 1b6d1f0) traced it to the
level_up outputs. In each level_up the output that rises is driven from the latch node pulled down by the wide
NMOS, while the one that falls waits for the weak latch PMOS, so the select and the dump switch of a changing bit
both conduct for 1 to 2 ns. From code 32 to 31 six bits change at once, and their dump switches pulled i1 from
1.388 to 0.069 V within 2 ns. The bit nodes of bits 4 to 0, which sat at 0 V while dumped, were joined to i1 at
the same moment. i1 then recharged from I1 alone at 11 mV/ns, which puts about 1.5 pF on it with the bit nodes,
and reached 1.25 V only 200 ns later. The integrator copies the voltage of its input diode through its own
large mirrors, so it delivered almost no current to C during that time and the following period read 970.10 ns
against 782.75 ns settled.

Three copies of the same bench, shortened to 9 us with the change at 6 us, split the 190.9 ns excess (tt, commit
1b6d1f0, diagnosis only, with ideal sources inside the macro). The excess is counted against 777.1 ns for the
period that held the change, which ends about 40 ns after it, and against 782.72 ns for the next.

.. list-table::
   :header-rows: 1

   * - Copy
     - Period holding the change (ns)
     - Next period (ns)
     - Excess (ns)
   * - as built
     - 780.62
     - 970.10
     - +190.9
   * - select and dump gates from ideal sources, break-before-make with a 2 ns gap, dump to vss
     - 777.12
     - 781.98
     - -0.7
   * - level_up as built, dump into an ideal 1.388 V source
     - 777.08
     - 782.72
     - 0.0
   * - both
     - 777.08
     - 780.03
     - -2.7

The overlap that shorts i1 to vss therefore accounts for about 191.6 ns. In the last copy the bit nodes float
during the gap and their sources lift them above i1 (bit 4 reached 1.65 V), so bits 4 to 0 return charge to i1
when selected and the period came out 2.7 ns short. Charging the five dumped bit nodes from 0 V costs about
2.0 ns, the difference between the second copy and the last. The code change itself adds nothing here, because it
falls at the end of a period.

Every dump switch now returns into a hold diode (xhold, w=1u l=7.5u) instead of vss, and fm_input has its own.
With 31 units dumped at code 32 the hold node sits 3.9 mV above i1, and 18.8 mV above it with 32 units at code
31 (bench copy at tt, working copy of bias_dac before commit 657f947). The overlap then only joins i1 to a node
at nearly its own potential, and a bit node keeps its voltage in both states. level_up is unchanged. With the
hold diode alone the period after the change read 781.05 ns, 1.7 ns short, because a select switch that turns
on takes channel charge from i1 and one that turns off gives it back, and this change sets five bits and clears
one. Select and dump switches of w=0.6u left 781.56 ns, and 0.5 pF of MOS capacitance on the hold node left
780.84 ns. A dummy switch on i1 driven by each bit's complement cancels the charge instead. Dummies of w=1u, 1.5u
and 2u gave 782.21, 782.79 and 783.37 ns (same copy, tt, before commit 657f947), and 1.5u was kept.

After the fix the code_step bench changes the code at 8 and 23 us, once code 32 has settled from power-up
(``make code-step``, commit 981fe49).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 32 settled (ns)
     - Holding 32 to 31, next (ns)
     - Code 31 settled (ns)
     - Holding 31 to 63, next (ns)
     - Code 63 settled (ns)
   * - tt
     - 777.44
     - 778.44, 782.76
     - 782.75
     - 784.46, 645.11
     - 644.51
   * - ss
     - 940.76
     - 944.42, 947.23
     - 947.22
     - 831.09, 778.62
     - 778.64
   * - ff
     - 639.06
     - 642.53, 643.38
     - 643.37
     - 638.63, 532.60
     - 531.74

Every period lies between the two settled periods except the tt period that holds the change from 31 to 63,
which is 1.71 ns (0.22 %) longer than the slower settled period. That excess belongs to the core. A copy that
held code 31 and added 3.967 uA to i1 from an ideal source at the same instant gave 784.38 and 645.04 ns (tt,
commit 981fe49, diagnosis only), so the steering adds 0.08 ns. The core answers a step of I1 with about 100 ns of
lag, and a step in the second half of a period can move the period that holds it past either settled value.

A change away from code 63 starts from an empty hold diode, which has drifted towards vss. A copy of the bench
that ran code 63 from power-up and cleared bit 5 at 8 us gave a holding period of 642.67 ns at tt and 528.62 ns
at ff, against 644.50 and 531.72 ns settled at code 63, and 781.22 and 638.26 ns for the next period (commit
981fe49). An ideal current sink of bit 5's current at the same instant gave 642.26 and 528.44 ns, then 780.70 and
637.45 ns, so the empty hold costs at most 0.8 ns and the excess beyond the settled range is again the core's.

The DAC's steps are unchanged. The dac bench gives step_max_pct 0.95203, 0.95085 and 0.95344 % and step_min_pct
0.59871, 0.5982 and 0.59878 % at tt, ss and ff (commit 981fe49), against 0.95203, 0.95085 and 0.95346 % and
0.59871, 0.5982 and 0.59927 % on commit 1b6d1f0. level_up did not change, and the levels bench gives up_ok 1 and
a level_down skew of 0.124, 0.292 and 0.157 ns at tt, ss and ff (commit 981fe49).

FM input
--------

fm_input takes IFM into four NMOS units of 4u/6u and copies a quarter of it with a fifth. L is 6 um because the
copy's drain sits at the bottom of the PMOS reference stack, 0.5 to 1 V above the input diode, and with 2u/2u
units the ratio fell from 0.267 at 1 uA to 0.251 at 10 uA (tt) and to 0.240 at 10 uA at 3.0 V, ss, -40 C, where
the copy left saturation. At 4u/6u the ratio moves by 1.7 % over the range (DC runs of the cell alone). The PMOS
mirror is 1:1 with two 4u/2u units a side and 4u/1u cascodes, biased by a stack of diode-connected units as in
bias_dac, so it needs no standing current. Its output goes onto i1 through the select switch or into its own hold
diode (w=1u l=12u), which at 2.5 uA sits within about 20 mV of a copy of the integrator's input diode at 17.75 uA
at every corner and temperature (DC runs). A dummy on the complement gate cancels the select's channel charge as
in bias_dac.

The static figures come from the osc bench at code 32 with ``--at fm`` and ``--at ifm`` (commit 981fe49), with the
frequency taken from the bench's t_first and t_last.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - FM low, IFM 0 (MHz)
     - 1.28645
     - 1.06300
     - 1.56519
   * - FM low, IFM 10 uA against IFM 0
     - 0.000 %
     - 0.000 %
     - 0.000 %
   * - FM high, IFM 0 against FM low
     - +0.383 %
     - +0.331 %
     - +0.435 %
   * - FM high, IFM 1 and 10 uA (MHz)
     - 1.30907, 1.46556
     - 1.08139, 1.21310
     - 1.59312, 1.77830
   * - sensitivity, slope through IFM 1 and 10 uA (kHz/uA)
     - 17.39
     - 14.63
     - 20.58
   * - largest distance from that line, at 3.25, 5.5 and 7.75 uA (% of f(10 uA) - f(1 uA))
     - 0.307
     - 0.285
     - 0.391
   * - duty cycle, FM high, IFM 10 uA
     - 50.19 %
     - 50.00 %
     - 50.46 %

The osc bench leaves its IFM source on the pin at a zero setting, and its 10 MOhm shunt still drives
(VDD - V(IFM)) / 10 MOhm, about 0.27 uA, into the pin, of which fm_input passes a quarter. That is the +0.38 % of
FM high at IFM 0 above. The same osc run with the shunt raised to 1e15 Ohm, an open pin as fm_static runs it,
gave 1.28667 MHz, +0.017 % against FM low (tt, commit 981fe49).

At the largest I1, code 63 with FM high and IFM at 10 uA (22.99 uA at 3.0 V, ss, -40 C), fm_input delivers
0.24926 of the pin current into i1, against 0.24927 at code 0, so the mirror keeps its ratio. i1 then sits at
1.524 V, and the delivered current first falls by 0.1 % with i1 at 1.89 V (DC runs of bias_dac and fm_input with
a copy of the integrator's input diode, commit 981fe49). Over tt, ss and ff at -40, 27 and 125 C and 3.0 V the
delivered share runs from 0.24926 to 0.25182.

Copies of the osc bench with FM high and IFM stepped between 1 and 10 uA, or with IFM at 10 uA and FM switched,
gave the dynamic figures (commit 981fe49). The worst phase for a step of IFM is just before a rising CLK edge,
where the whole lag falls into the next period, and those runs placed the step 4 ns before the edge. FM edges
were run at four phases spread over a period in each direction.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - first whole period after IFM 1 to 10 uA, worst phase, against its settled period
     - +3.58 %
     - +2.34 %
     - +6.16 %
   * - first whole period after IFM 10 to 1 uA, worst phase
     - -3.70 %
     - -2.40 %
     - -6.34 %
   * - same as the first row with an ideal 0.25 to 2.5 uA step into i1 instead of fm_input (diagnosis)
     - +2.59 %
     - not run
     - +4.58 %
   * - periods around an FM edge at IFM 10 uA, largest distance beyond the two settled periods
     - 0.28 %
     - 0.015 %
     - 0.19 %

FM step response
----------------

The IFM step misses its 1 % aim at every corner. fm_input itself settles in about 100 ns (the pin moves 0.22 V
and the PMOS gate 0.17 V at tt), but an ideal current step into i1 already leaves 2.6 % at tt and 4.6 % at ff,
because the integrator follows its input diode through mirrors of several pF. Three designs were run with the
step at a fixed time of 6.0 us and a step back at 8.6 us (tt, copies of commit 981fe49). The excess is the sum of
the period that holds the step and the next one, less the same sum from the two settled periods at the step's
phase.

.. list-table::
   :header-rows: 1

   * - Design
     - Excess, 1 to 10 uA (ns)
     - Excess, 10 to 1 uA (ns)
   * - fm_input as built
     - +22.3
     - -31.0
   * - with 0.7 pF of cap_cmim from IFM to the mirror output
     - +17.5
     - -27.7
   * - with 1.4 pF
     - +12.2
     - -22.5

A capacitor from the pin carries part of a step straight to i1 and cancels both fm_input's own lag and part of the
core's. Its charge scales with the pin's swing and with the source's own capacitance, and by extrapolation about
4 pF would be needed to bring both directions near 7 ns, still about 1 % at tt. It was not kept. A step that lands
at the worst phase puts the whole excess into one period, so the aim needs a faster integrator bias path in the
drawn core, which was not changed. FM edges stay inside their 1 % allowance, because the same lag only
pulls the periods after an edge towards the old settled period, which lies inside the allowed range.

FM benches and model
--------------------

The model adds FM_RATIO times ifm to I1 while fm is high, and reads fm and ifm at each reversal as it reads the
code. An unknown fm makes clk unknown. FM_RATIO is fitted at each corner on benches/fit_dac.sp, which holds
fm_input beside the DAC with its select and dump inputs at VDD levels and its pin fed from a 10 MOhm and 1 pF
source through a meter. At code 32 the I1 added at 10 uA of source setting is divided by the metered pin
current, and the bits' transfer gain carries the ratio to the core. The trim search runs its model with fm low
and ifm at zero.

The model bench compares the model with one stepped macro run, benches/fit_macro.sp, instead of one osc run per
code. The run holds codes 0, 16, 48, 63 and 32 with fm low, then fm high at 1 and 10 uA of source setting, each
for the period that holds the change and two whole periods, and the second whole period is compared. The fm
points are compared at the metered pin current. model_agreement reads the worst code and fm_model the worst fm
point. Where no other run is named, the figures below come from ``signoff sim`` of the model and fm benches at
tt, ss and ff with no mismatch, on commit af0d050.

.. list-table::
   :header-rows: 1

   * - Corner
     - FM_RATIO
     - fit_dac ratio at 1 and 10 uA of source setting
     - Model against transistors at codes 0, 16, 32, 48 and 63 (%)
     - At fm 1 and 10 uA (%)
   * - tt
     - 0.2505
     - 0.2658, 0.2508
     - +0.001, +0.021, +0.028, +0.013, -0.007
     - -0.075, +0.012
   * - ss
     - 0.2399
     - 0.2549, 0.2402
     - -0.001, +0.008, +0.011, +0.007, +0.006
     - -0.088, +0.008
   * - ff
     - 0.2556
     - 0.2724, 0.2571
     - -0.012, -0.014, -0.021, -0.038, -0.031
     - -0.130, -0.033

The fm benches run the macro at code 32 and change the fm source or mode while the run is paused on a rising
edge of clk. Each change is written into the pwl of its source so that it falls at a chosen phase of the period
that has just begun, and the run then waits a counted number of rising edges. tools/fm_bench.py splits the
written waveform at every change. From each stretch it takes the period that holds the change, the first whole
period after it and, where the stretch holds two whole periods, the second as the settled period. The fm current
is the pin current through the meter, so it includes the 0.23 to 0.31 uA that the source's shunt adds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Rows
     - CPU at tt, ss, ff (s)
   * - fm_static
     - fm low with no source on the pin, fm high with no source, fm low at 10 uA
     - fm_zero, fm_off
     - 86, 90, 78
   * - fm_sweep
     - fm high at 1, 3.25, 5.5, 7.75 and 10 uA, then fm low and high at 10 uA, twice each way
     - fm_linearity, fm_sensitivity, fm_duty, fm_edge
     - 165, 170, 137
   * - fm_step
     - 1 and 10 uA in turn, each way at 1/8, 3/8, 5/8 and 7/8 of the period
     - fm_step
     - 162, 146, 117
   * - model
     - fits, trim search and the stepped macro run
     - model_agreement, fm_model, trim_miss
     - 230, 225, 157

On the final fm_input and the folded core, FM_RATIO reads 0.2512, 0.2490 and 0.2516 at tt, ss and ff, and the
model meets the transistors within 0.034 % at the five codes and 0.054 % at the FM points (sign-off run, commit
0044fb0). The three FM benches took 12.4 minutes there, summed over the wall times of their nine runs, of the whole
run's 208.9 CPU minutes.

The first cut of fm_input (2u/2u NMOS units, dump switch to VSS) missed three rows in these benches at
commit af0d050. fm_linearity read 1.073 % at ss, because the copy's drain sat 0.5 to 1 V above the input diode
and the copy left saturation at 10 uA, so the ratio fell from 0.266 at 1.27 uA to 0.251 at 10.25 uA (fit_dac at
tt). fm_edge read 3.73 to 5.63 %, the select and dump overlap of design review R27, with the period that holds an
edge early in the period up to 9.5 % long at tt. fm_step read -4.22 % at ff. The first two were mended in
fm_input (FM input, below) and now pass at every corner; fm_step is a response of the core (FM step response,
below).

With the source set to zero and left on the pin, fm high ran 0.41 % fast against fm low at tt (774.29 against
777.45 ns, fm_static at tt with the source's shunt in place, on the working tree before commit 1d029b2). The
source's 10 MOhm shunt to VDD feeds about 0.28 uA into the pin at a zero setting, and a quarter of it reaches
i1. IFM at zero therefore means an open pin, as the README's port table states, and for no fm current the bench
raises the shunt to 1e15 Ohm, which leaves nothing on the pin. The pin then carries 2.5 to 5.2 nA, the tail of
the charge that the shunt's 1 pF couples in at power-up.

Jitter bench at ss
------------------

The jitter bench finds its operating point with the capacitor node held and no transient. At ss it did so before
only through ngspice's transient fallback (Jitter estimate, above). With the hold diodes of the trim steering and
the dummies on i1 (Trim steering, above), gmin stepping, source stepping and the transient fallback all stopped at
ss in the sign-off run of commit 0044fb0, with every node voltage not a number, so the row printed no figure there
(tt 375.98 ps, ff 353.80 ps). The dac and stab benches, which hold the same bias_dac, found their operating points
at ss. Copies of the jitter bench at ss tried, each alone: ``.option noopiter``; nodesets of 1.4 V on i1 and the
hold node; 100 gmin and source steps; 2000 iterations for each; the latter with gmin at 1e-15 and nodesets on i1,
the hold node, pg, pc and ibias; gear integration for the transient fallback; and gear with reltol at 1e-3, which
found the first operating point by source stepping but not those of the later analyses (runs in a scratch folder
on commit 0044fb0). None gave a figure. The row is a stretch row and stays in signoff/pending, and a real operating
point for this bench remains to be found.

Repairs from the review of the signed-off macro
-----------------------------------------------

Folded extraction
~~~~~~~~~~~~~~~~~

Magic writes one device for each finger, so the extraction of osc_core holds 221 transistors and 738
capacitors. tools/merge_extracted.py folds transistors that share model, size, gate, bulk and the pair of drain
and source nets into one device with w and ng summed, drops the 32 shorted dummies and keeps every capacitor,
which leaves 103 transistors. ``make merged`` extracts the core and writes build/merged/osc_core.spice, and the
osc_core cell of every configuration names that file as its extracted netlist. The kit's MOS cards take w as
the width of all fingers together: four 7u/12u fingers and one device of w=28u ng=4 carried the same drain
current to ten digits, where a single 28u finger differed by 3 % (scratch ngspice deck, hv nmos at tt).

Where fingers alternate, a finger whose drain is the group's source adds its drain area and perimeter to the
group's source. The first fold summed the perimeters too, and a case of four alternating fingers then read
0.45 % low in drain admittance at 1 MHz. The kit's cards set PSP's SWJUNCAP to 3, so each finger's gate edge
(W/NF - 2 WOT) is taken out of ps and pd and only the rest is charged as STI edge, never less than zero. Magic
gives a strip shared by two fingers less perimeter than its gate edge (4.38 um on a 7 um finger), so such a side
carries no STI edge at all, and a plain sum gives the folded device edge that its fingers never had. The fold
now writes the folded gate edge plus the sum of the fingers' own STI edges, and a finger written with as=0 first
takes the areas and perimeters that the kit computes for it. tests/test_merge_extracted.py holds the known
answer and simulates the case beside its fold, where the currents and the off-state admittances agree within
1e-4.

PSP's gate resistance does not fall with ng as that of parallel fingers does: one hv nmos of 4u/1u with ng=2
has 37.8 Ohm, and each of two 2u/1u fingers 40.7 Ohm (ngspice ``show`` at tt, gate at 3.3 V). With an ideal
gate source this raises the on-state drain admittance at 1 MHz by up to 3 %, through gm times the gate
resistance. The schematic's multi-finger devices behave the same way, and every gate in the core is driven
from a node of some kOhm or more, beside which a few tens of Ohm do not count, so this was left as it is.

.. list-table::
   :header-rows: 1

   * - Netlist of osc_core
     - Transistors
     - Frequency, duty cycle
     - User CPU
   * - Magic's extraction
     - 221
     - 1.2865 MHz, 50.15 %
     - 66.9 s
   * - folded
     - 103
     - 1.2863 MHz, 50.14 %
     - 44.7 s

Both runs are the osc bench at tt, code 32, made side by side on commit 241a5ee, the first with a copy of
signoff/aboard_tick.toml that has no extracted key. On commit 1b6d1f0, with the machine otherwise idle, Magic's
netlist took 68.7 s. ``signoff run signoff/osc_core.toml`` passed on the folded netlist (commit 5a232e2): LVS
matched 103 devices and 14 ports, pex counted 1863 fF of wiring, core_duty read 50.221, 50.065 and 50.583 % at
tt, ss and ff, and the layout fault was caught by LVS on Magic's extraction of the patched layout.

``signoff extract`` refuses a configuration whose extracted file is not there yet, so signoff/osc_core.toml
names the folded netlist through the variable merged, which ``make merged`` sets empty for the extraction. The
extraction also empties its log folder, which is the sign-off run's folder unless ``--out`` is given, so its log
goes to build/extract.

Reset with start held
~~~~~~~~~~~~~~~~~~~~~

The reset test (design review R20) also holds start high from before rst_n falls until eight reference cycles
after the synchroniser releases. Every output must keep its reset value until the synchroniser releases, and
the search must then begin on the next reference edge, end with the code of a search started by a pulse (the
count within one edge, because the window opens at another phase of the oscillator) and error low, and not
start again. On the RTL and on the gate netlist both searches gave code 29, with counts of 1025 and 1026 (logic
bench, commit 08312e3). A copy of the RTL whose search state leaves reset with rst_n itself fails this case and
no other (tests/test_logic_bench.py).

Y input range and capacitor swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dvccta bench takes the common mode of its ramped Y inputs about VMID from the parameter ycm (design review
R21). At ss, -40 C, 3.0 V the ramp delay moves by at most 0.02 ns over VMID plus or minus 0.40 V (dvccta bench at
ss, ``--at ycm=0.4,-0.4`` and the ss runs at ycm = 0, commit 241a5ee):

.. list-table::
   :header-rows: 1

   * - Integrator current
     - td at VMID + 0.40 V (ns)
     - td at VMID (ns)
     - td at VMID - 0.40 V (ns)
   * - 16 uA
     - 4.1590
     - 4.1605
     - 4.1792
   * - 23 uA
     - 4.1802
     - 4.1816
     - 4.2005

The osc bench prints the capacitor's largest excursion above and below VMID (vc_high_mv, vc_low_mv), and its
arithmetic is tested on a stand-in triangle (tests/test_osc_deck.py). At ss the capacitor reached +352.0 and
-349.1 mV at code 32, and +360.5 and -356.6 mV at code 63 with FM high and 10 uA into IFM, which leaves about
40 mV to the edge of the Y range (osc bench at ss, commit 241a5ee). The same runs gave 1.0628 and 1.4247 MHz.

Largest I1
~~~~~~~~~~

At code 63 with FM high and 10 uA into IFM the integrator current is 23.4, 22.9 and 23.8 uA at tt, ss and ff
(i1_full_ua of the stab bench, commit 241a5ee), against about 16.7 to 17.2 uA at code 32. The dvccta bench takes
its integrator current from the parameter i1, and the rows x_current, z_current and the new om_swing run at 16
and 23 uA at every corner (design review R28). om_swing holds the largest change of the sourced or sunk O-
current from its value at VMID over VMID plus or minus 0.45 V, which takes in the capacitor's largest swing,
within the 0.3 % that the drift budget gives the I1/I2 ratio. The PMOS sources and the sink tail stay saturated
across that range (dvccta bench at tt, ss and ff, commit 241a5ee):

.. list-table::
   :header-rows: 1

   * - Corner, integrator current
     - om_swing (%)
     - td (ns)
     - Largest X and Z current (uA)
   * - tt, 16 uA
     - 0.014
     - 4.2924
     - 3.110, 19.162
   * - tt, 23 uA
     - 0.048
     - 4.2934
     - 3.109, 19.162
   * - ss, 16 uA
     - 0.018
     - 4.1605
     - 2.955, 19.683
   * - ss, 23 uA
     - 0.058
     - 4.1816
     - 2.955, 19.683
   * - ff, 16 uA
     - 0.019
     - 4.5772
     - 3.177, 18.504
   * - ff, 23 uA
     - 0.042
     - 4.5787
     - 3.177, 18.504

The locked stability row has no ``at``, so the stab bench covers both bias states in one run: code 32 with FM
low and no FM current, then code 63 with FM high and 10 uA into IFM through fm_input. It prints every figure for
each state and gives pm_deg, peak_db and the trip-window figures as the worst of both. tests/test_stab_deck.py
checks that choice with the worst case in either state (stab bench at tt, ss and ff, commit 241a5ee):

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_deg, code 32 and code 63 with FM
     - peak_db, code 32 and code 63 with FM
     - Trip window, code 32 and code 63 with FM
   * - tt
     - 180, 180
     - -12.51, -12.52
     - 180 degrees at -4.83 dB, 180 degrees at -11.49 dB
   * - ss
     - 180, 180
     - -8.75, -8.79
     - 180 degrees at -7.81 dB, 38.2 degrees at +0.62 dB
   * - ff
     - 180, 180
     - -17.13, -17.13
     - 180 degrees at -9.27 dB, 180 degrees at -11.51 dB

At ss with code 63 and full-scale FM the points within 20 uV of the integrator's trip point cross unity with a
margin of 38 degrees. No row holds the trip window, which stays open in the design review (X loop on VMID,
above), and this case has not been looked at in a transient with VMID through 1 kOhm; with VMID through 200 Ohm
the macro ran at 1.4247 MHz and 49.99 % duty cycle (osc bench at ss, commit 241a5ee).

DVCCTA bench time
~~~~~~~~~~~~~~~~~

The dvccta transient ran to 1100 ns, while the second flip has settled by about 600 ns. It now stops at 700 ns,
and a run at tt takes 32.9 s of user CPU against 46.3 s, with every printed figure the same to five digits
(dvccta bench at tt, commit 08312e3 against the deck of commit 241a5ee). The 0.05 ns step was kept. The X and Z
current peaks carry the trapezoidal rule's point-to-point ringing: at steps of 0.1, 0.2, 0.5 and 1 ns the X peak
read 3.117, 3.146, 3.113 and 3.131 uA, against 3.110 uA at 0.05 ns and 3.109 uA at 0.025 ns, while the delays
moved by 2 ps at most (copies of the tt deck of commit 08312e3 in a scratch folder). CI now makes 36 dvccta runs
of about 33 s, where it made 33 of about 46 s, because the rows at 23 uA add one run at each corner. The stab
bench takes 197 s at tt for both bias states, where one took 93 s (stab bench at tt, commits 241a5ee and
08312e3).

Clock bench and crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

``make tb`` takes IFM (in A) and FM beside CORNER, TEMP and TRIM. It ignores the exit status of signoff sim, which
also judges the rows of other codes, prints only the run's settings and its four figures, and fails only where a
figure is missing. ``make tb CORNER=tt TRIM=32 IFM=10e-6 FM=1`` printed 1.4649 MHz, 50.177 %, 0.44674 mA and
100 % (commit 241a5ee).

benches/crossings.toml and ``make crossings`` gain ss_wide (ss, -40 C) and ff_wide (ff, 125 C), both at 3.6 V
with VDDL at 1.08 V, where the level shifters have the most to do (design review R22), and the crossings now run
the FM benches too. Their table is in the design review (Process crossings).

At ss_wide the dac bench first reported a failed operating point at all 64 codes, while the same bench passed at
ss, -40 C, 3.0 V. The bench takes a point as settled when the current through a 0 V meter in series with the 1 pF
shunt of the bias source stays under 1 pA. The meter also carries what ``rshunt=1e12`` draws from its node, 1 pA
for each volt, and the node sits at the input diode's voltage: 0.99925 V at 3.0 V and 1.00018 V at 3.6 V, the
latter 0.18 fA over the limit (a copy of the dac bench printing both at the two crossings, run before commit
0044fb0). A failed point would leave the capacitor charging instead. The dac bench and benches/fit_dac.sp now add
that 1 pA/V back before the test, and the dac bench then passed at ss_wide with a largest step of 0.951 %.

Drawn FM mirror, R and C
------------------------

fm_input, timing_r and timing_c are drawn as leaf cells by layout/fm_input.py and layout/timing.py, which take
the cell name, the GDS path and an optional ``--png``. Every device is a PCell of the kit. fm_input follows the
DVCCTA's house style, with one NMOS row on the bottom of a substrate ring, one PMOS row in a well framed by its
own n ties, a channel of Metal3 tracks above each row and Metal2 stubs from every terminal. copy and out climb
from the NMOS channel to the PMOS channel on Metal4. Each unit is a one-finger device, and each group's units
are joined in metal, so tools/merge_extracted.py folds the extraction back into the schematic's ten devices:

.. list-table::
   :header-rows: 1

   * - Row
     - Units
     - Arrangement
   * - NMOS mirror
     - xinput 4 and xcopy 1, 4u/6u
     - D A A B A A D, the copy in the centre
   * - NMOS steering
     - xdummy, xselect, xdump, xhold
     - beside the mirror, in that order
   * - PMOS mirror
     - xreference and xsource 2 each, 4u/2u
     - D R S S R D
   * - PMOS cascodes
     - xreference_cascode and xcascode 2 each, 4u/1u
     - D K C C K D, in the same row

timing_r has four straight rppd segments (w=1u, l=25.6u) at a 2 um pitch, joined in Metal1 at alternate ends,
with an rppd dummy of the same size at each side and the rhigh head (w=2u, l=3.06u) beyond the right dummy, all
bodies vertical. The last segment reaches the head in Metal2 over the dummy's Metal1 drop. The dummies are
PCells with both ends on vss, and netgen drops them as shorted devices. A substrate ring carries vss. Because
signoff's LVS does not compare resistor bodies, the sizes were read from Magic's extraction, which lists the four
segments and the head at the schematic's w and l. Magic also writes each resistor body as a floating node with
3.8 to 4.4 fF to vss, which is joined to nothing. The kit's rppd and rhigh models carry their own body
capacitance, so none is lost.

timing_c places the four cap_cmim PCells (40.8 um square) 2 um apart in a 2 by 2 array. The top plates are
2.48 um apart, over the 1.64 um of TM1.b, and are joined by 4 um TopMetal1 bridges at the middle of each facing
side, so the longest run of TopMetal1 facing TopMetal1 is 18.16 um, short of the 50 um at which the 5 um wide
metal space applies. One Metal5 sheet forms every bottom plate and reaches 3 um beyond the array on the left for
the connection to b.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Largest N+ to tie distance (um)
   * - fm_input
     - 76.98 by 25.22
     - 1941.4
     - 4.60
   * - timing_r
     - 18.16 by 30.08
     - 546.25
     - 0.00 (no N+)
   * - timing_c
     - 87.2 by 84.8
     - 7394.6
     - none (no Activ, measured as passive)

All three cells pass the kit's DRC and LVS in netgen (``signoff run --only drc,lvs`` on a scratch configuration
of kind analog with the corners of signoff/osc_core.toml, commit 36ffe39), and the folded extraction of fm_input
matches its schematic as well. tools/layout_rules.py passes on fm_input and timing_r. On timing_c it first
stopped with "no Activ in the cell", which guards against an empty or wrong cell, because the cell holds no
diffusion. ``make rules`` now names timing_c passive (``--passive``), so the script requires that no Activ is
there, reports no N+ to tie, and still measures the wide-metal spaces, none of which fails. The TopMetal1 runs
above were measured with the script's spacing check set to TopMetal1 in a scratch copy, since the 5 um rule
that the script holds is the kit's TM2.bR on TopMetal2 and no such rule exists for TopMetal1.

The first timing_r failed M2.d at its two port pads (a via's own Metal2 pad is 0.06 um2) and M1.b at the corners
of the substrate ring, where the tie strips' inset Metal1 left notches. The ports now sit on 0.4 um Metal2 pads,
and full-width Metal1 covers each side of the ring.

Extraction of R and C
~~~~~~~~~~~~~~~~~~~~~

The figures below were taken at tt on commit 36ffe39, with the extracted cells given as ``extracted`` in a
scratch copy of signoff/aboard_tick.toml: Magic's own netlist for timing_r and timing_c, and the folded one for
fm_input. The schematic runs used the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Run
   * - R of timing_r
     - 28836 Ohm
     - 28836 Ohm
     - benches/fit_rc.sp
   * - C of timing_c at 1 MHz
     - 10.014 pF
     - 10.047 pF
     - benches/fit_rc.sp
   * - I1/IFM at 10 uA
     - 0.25154
     - 0.25154
     - benches/fit_dac.sp, code 32
   * - I1/IFM at 1 uA
     - 0.25543
     - 0.25543
     - benches/fit_dac.sp, code 32
   * - f at code 32, FM low
     - 1.28629 MHz
     - 1.28232 MHz
     - osc bench, ``--at trim=32``

R does not change, since the extraction holds the same devices and adds no resistance. C rises by 0.33 %:
Magic adds 20.8 fF between the plates (the bridges and the plate edges over Metal5) and 11.9 fF from the top
plate to the substrate, while the 62.2 fF from the bottom plate lands on vmid as planned. With timing_r and
timing_c extracted and fm_input still a schematic, the macro ran at 1.28233 MHz, so the whole move of -0.31 %
comes from C, and the extracted fm_input leaves f unchanged with FM low. That is about a quarter of the -1.2 %
that design review R25 allows the whole drawn macro, under half of it, so R was not re-centred. A macro
transient with all three cells extracted took 48 s of one core, about as long as the run with their schematics.

Drawn DAC
---------

bias_dac is drawn by layout/bias_dac.py as one PMOS array of single-finger PCells, six rows of cascodes below
it and one NMOS row at the bottom. Every source finger is a site of its own, 13.0 um apart for the 1.2u/12u
units and 24.75 um apart for the 1.2u/23.75u bit fingers, so any site can take any group. Rows come in pairs
that face each other with their gate bars 0.3 um apart and share an n-tie strip with the next pair, which puts
a row every 2.83 um. Each group's drain strips reach a Metal3 track of their own row by a short Metal2 line, and
the tracks of a net meet at one Metal4 line of a spine left of the array. The reference drains join the gate
bar in Metal1, and two Metal2 columns at the array centre join the bars of all source rows.

The source array has 36 rows: 22 of 20 unit sites and 14 of 9 bit sites, each with a dummy site at both ends,
and a row of dummies above and below. The script types the lower half of the pattern as a table. The upper half
is that half turned by 180 degrees about the array centre, so every group of even count has its centroid exactly
at the centre. Groups of odd count (83 and 105 fingers) give their last finger to a site of the middle row, whose
turned copy holds another group or a spare dummy. ``--report`` prints each group's centroid:

.. list-table::
   :header-rows: 1

   * - Group
     - Fingers
     - Centroid from the array centre (x, y)
   * - bit0 to bit5
     - 2, 4, 8, 16, 32, 64
     - 0.000, 0.000 um
   * - base
     - 105
     - -0.062, -0.012 um
   * - reference, i2, ib1
     - 83 each
     - 0.078 to -0.078, 0.015 to -0.015 um
   * - ib2
     - 83
     - 1.488, -0.015 um

A linear gradient across the array therefore cancels at every carry, and the base follows the bits to within
0.06 um over an array 286 um wide. ib2 takes the spare's partner at a row end because a DVCC bias current does not
enter the frequency ratio. The cascodes lie in rows of one or two groups, where every node strip and every output
strip goes to its own track. Each group's node is one net in metal, so the fold of the extraction
(tools/merge_extracted.py) leaves one device a group.

The ports are labelled on the lower edge: ibias, the trim bits and their complements, i1, i2, ib1 and ib2 on
Metal4, vss on the substrate tie of the NMOS row and vdd on the n-tie ring, both on Metal1. The cell measures
305.82 by 137.69 um (42,108 um2) against the 0.045 mm2 that the plan budgets for bias_dac and fm_input together.
The kit's DRC and LVS in netgen passed on a configuration of kind analog that holds bias_dac with its layout
(``signoff run --only drc,lvs``), and tools/layout_rules.py read 2.60 um as the largest distance from N+ to a
substrate tie, with no wide-metal spacing violation (commit 8ee461f). The first draft failed DRC with contact
bars on the n-tie ring: a row's tie height was summed two ways and differed in the last bit, so two strips and a
ring segment of zero height were drawn at each tie. The heights are now snapped to the grid.

Magic extracts 1209 transistors and 353 capacitors. The fold drops the 119 shorted dummies and leaves 43
transistors, as many as the schematic holds, with every capacitor kept. One macro transient on each netlist:

.. list-table::
   :header-rows: 1

   * - bias_dac simulated as
     - Transistors (DAC, macro)
     - Frequency
     - User CPU
   * - schematic, no wire loads
     - 43, 237
     - 1.2863 MHz
     - 45.9 s
   * - folded extraction
     - 43, 237
     - 1.2864 MHz
     - 49.7 s
   * - Magic's extraction
     - 1209, 1403
     - 1.2865 MHz
     - 350.7 s

Each is the osc bench at tt, code 32, no mismatch, on commit 8ee461f, timed by /usr/bin/time over the whole
``signoff sim`` command, with a copy of signoff/aboard_tick.toml that lists bias_dac with its layout and the
extracted netlist named. The folded and Magic runs ran side by side. The folded DAC costs 8 % more than the
schematic, which is its 353 capacitors, and Magic's netlist seven times as much.

The dac bench reads the same figures on the folded extraction as on the schematic, because it is a DC sweep:
a largest step of 0.95203 % at code 0, a smallest of 0.59871 % at code 62, I1 of 13.025, 16.992 and 20.835 uA
at codes 0, 32 and 63 and 10.296 uA for I2 (dac bench at tt, no mismatch, commit 8ee461f).
Over 200 mismatch samples the largest step ranged from 0.94378 to 0.96429 % (sample 36) and the smallest from
0.58911 % (sample 3) to 0.60142 % (dac bench at tt, ``--samples 200 -j 2``, commit 8ee461f, 1148 s of user
CPU). The folded netlist has one mismatch draw a group as the schematic has, but in another device order, so its
samples are other draws than the schematic's 0.962 % worst of 200. The step stays where the schematic put it,
and the array was not changed for it.

Macro on the drawn blocks
-------------------------

With bias_dac, fm_input, timing_r and timing_c listed with their layouts in signoff/aboard_tick.toml, every bench
that holds them simulates their folded extraction. The sign-off run of commit 18ca139 (``.ci/run`` on a clean
clone) against that of commit 0044fb0, where only osc_core was extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - Commit 0044fb0
     - Commit 18ca139
     - Cause
   * - freq_mid_typ
     - 1.2863 MHz
     - 1.2825 MHz (-0.30 %)
     - C gains 0.33 % in its extraction
   * - span_code63, ss
     - 1.2842 MHz
     - 1.2807 MHz (-0.27 %)
     - same
   * - span_code0, ff
     - 1.2255 MHz
     - 1.2215 MHz (-0.33 %)
     - same
   * - trim_typ
     - 0.115 % (code 28, 1.2514 MHz)
     - 0.182 % (code 28, 1.2477 MHz)
     - f at code 28 moves by -0.30 % with C, and the same code stays the nearest
   * - startup, tt and ss
     - 0.361 and 0.767 periods
     - 0.656 and 0.852 periods
     - the DAC's bias lines settle later after power-up (below)
   * - jitter, tt, ss and ff
     - 376.0, no figure, 353.8 ps
     - 353.4, 472.0, 376.0 ps
     - not traced; a stretch row, estimated from .noise, and at ss five of seven operating points came from the transient fallback
   * - dac_step_mismatch
     - 0.962 % (sample 113)
     - 0.964 % (sample 36)
     - the folded DAC lists its devices in another order, so each sample draws other values (design notes, Drawn DAC)
   * - fm_step, ss
     - -0.99 %
     - -1.02 %, now beyond 1 %
     - the row was already missed at tt and ff and stands in signoff/pending
   * - fm_linearity, ff
     - 0.434 %
     - 0.413 %
     - within 0.03 points, as are fm_zero, fm_off, fm_edge and fm_model

Every other row moved by less than 0.5 % of its figure: drift 1.433 to 1.425 %, drift_temp 1.107 to 1.103 %,
duty 49.71 to 50.62 % to 49.57 to 50.56 %, supply_current 0.4215 to 0.4213 mA, model_agreement 0.0338 to 0.0343 %,
fm_sensitivity 17.38 to 17.33 kHz/uA, x_loop_peak -8.75 to -8.74 dB at ss. The dac rows, the DVCCTA rows and
the level shifter rows did not move, because their benches are DC sweeps or hold none of the new extractions.

Start-up on the extracted DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench at tt reads 0.374 periods with the DAC's schematic and 0.656 with its folded extraction, the
first edge 225 ns later (startup bench at tt, signoff/aboard_tick.toml and a copy of it without the DAC's
layout, commit 18ca139). The extraction puts 2.85 pF of wiring on pg, the gate
line of 563 source fingers, where the schematic estimated 60 fF, and 1.7 to 1.9 pF on each source-cascode node
of the base, I2 and the DVCC bias groups. The reference's 10 uA charges pg through the cascode diodes, so the
bias currents reach their values later after the supply ramp. The row's limit is three periods and its worst
figure 0.852 (ss), so nothing was changed.

Faults on the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the DAC and fm_input were signed off on their extractions, the two circuit faults that patched their
schematics stopped reaching their rows: signoff refused the unchanged extraction as "not an extraction of this
cell", and both rows gave no value (``.ci/run`` on commit 18ca139, faults check). A sizing slip in a drawn
block has to sit in its layout and its schematic alike to reach a row, so fault_circuit_model now draws and
netlists one unit of bit 4 as a unit of bit 5 (bit 5 holds 33 units and bit 4 holds 15), and its build rebuilds
and folds the DAC's extraction. The dac_step row catches it at 2.220 to 2.224 %. fault_fm crosses the FM
level shifter's outputs in the top level, which is still a schematic, and the fm_off row catches it at 13.54 to
14.11 % (``signoff run signoff/aboard_tick.toml --only faults``, commit 2b343d0 before it was committed).

Drawn level shifters and decoupling
-----------------------------------

level_up and level_down are drawn by layout/level_up.py and layout/level_down.py on a common row frame in
layout/level_row.py, so that both cells are 15.7 um tall and abut in one row. Each has a vss rail (0 to 0.75 um)
over a substrate tie on its bottom edge, a vddl rail (8.5 to 9.1 um) over the n tie of a full-width vddl well,
and a vdd rail (14.6 um to the top) over the n tie of a full-width vdd well. The wells end at the cell's sides, so
neighbours merge them, and every n tie stays 0.62 um inside its well, as NW.e1 asks in thick oxide. NMOS devices sit in
one row above the vss rail with their gate pads above them, and PMOS devices on vddl or vdd sit in the row below
their rail with the gate pads below. Every signal terminal reaches a Metal1 track in the channel between two rows
by a Metal2 riser, and each pull-down is placed under the pull-up on its own drain so that one riser joins both.
ThickGateOx covers each cell except islands 0.42 um round the sg13_lv devices' active, which keeps them 0.86 um
or more from the cell's sides and bottom edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal2 stub at
     - level_up x (um)
     - level_down x (um)
   * - a
     - bottom edge of level_up, top edge of level_down
     - 1.55
     - 0.85
   * - y, yb
     - top edge
     - 10.93, 12.66
     -
   * - clk
     - bottom edge
     -
     - 7.62

The schematics keep their devices and sizes and lose their wire loads. Three level_down devices are drawn with
more fingers than their schematic lists (xmp_drop 4u as two fingers, xmn_clk 3u as two, xmp_clk 6u as four), which
LVS accepts as the same total width. decap_vdd, decap_vddl and decap_vmid are drawn by layout/decap.py as the top
level's MOS capacitors with the same device, w, l and ng. A vss rail in Metal1 over a substrate tie runs along the
bottom edge, and the gate fingers rise in Metal2 to a gate rail along the top edge. Twenty fingers of 11 um make
decap_vmid 229 um long, so it is drawn as two rows of ten with a tie and a vss bar between them, which keeps the
upper row's N+ 10.7 um from a tie.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - Largest N+ to tie distance (um)
   * - level_up
     - 13.5 by 15.7
     - 211.95
     - 2.70
   * - level_down
     - 10.6 by 15.7
     - 166.42
     - 2.20
   * - decap_vdd
     - 43.02 by 12.085
     - 519.9
     - 10.70
   * - decap_vddl
     - 23.02 by 7.085
     - 163.1
     - 5.70
   * - decap_vmid
     - 115.3 by 23.935
     - 2759.7
     - 10.70

Seven level_up and one level_down take 1650 um2 and the three decoupling cells 3443 um2, inside the 0.004 mm2
that the area budget gives decoupling. All five cells pass the kit's DRC and LVS in netgen (``signoff run --only
drc,lvs`` on a scratch configuration of kind analog with the corners of signoff/osc_core.toml, the decoupling
cells against scratch schematics that hold their one device, commit 14f88bd), and tools/layout_rules.py finds
no violation on any of them. A scratch row of seven level_up between two level_down, with a mirrored level_up at
its end, passes the kit's DRC as well. A scratch copy of signoff/blocks.toml passes drc, lvs and pex on all six
blocks (commit 14f88bd), with 16.7 fF of wiring on level_up and 11.4 fF on level_down.

The first drawing failed the kit's DRC on four counts. TGO.a failed at the bottom substrate tie, which lay 0.15 um from the cell
edge where the thick oxide ends, so the tie moved up to 0.3 um and the vss rail grew to 0.75 um. pSD.b failed
between neighbouring PMOS PCells whose implants were 0.23 to 0.29 um apart, so the row frame fills pSD gaps under
0.31 um. CntB.a1 and CntB.b2 failed on the gate pad of xmp_drop, where a contact rounded to 0.165 um wide is read
as a bar, so row_mos snaps each contact's corner before adding its width. M1.d failed on the 0.3 um fingers of
xmp_set and xmp_reset, where the strip and its via pad cover 0.06 um2, so every signal strip gets a 0.45 um via pad.

The levels bench then stopped in signoff/blocks.toml with "Undefined parameter [vddl]", because that
configuration's corners gave no logic supply. They now carry the vddl of the locked corners (1.2, 1.08 and 1.32
V).

The levels bench was run on the folded extractions in a scratch copy of signoff/aboard_tick.toml that lists the
two layouts (commit 14f88bd), against the schematics with their estimated wire loads under the same
configuration (commit 5f6c8c4), at every corner with ``--samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic tt, ss, ff
     - Extracted tt, ss, ff
   * - up_delay_ns
     - 3.522, 6.279, 3.333
     - 3.560, 6.321, 3.357
   * - down_rise_ns
     - 0.654, 0.962, 0.580
     - 0.524, 0.745, 0.479
   * - down_fall_ns
     - 0.530, 0.670, 0.423
     - 0.455, 0.579, 0.356
   * - down_skew_ns
     - 0.124, 0.292, 0.157
     - 0.069, 0.166, 0.123
   * - clk_duty_pct
     - 49.984, 49.964, 49.980
     - 49.991, 49.979, 49.985
   * - idd_ua
     - 0.240, 0.149, 0.348
     - 0.233, 0.142, 0.341
   * - iddl_ua
     - 0.166, 0.148, 0.331
     - 0.152, 0.136, 0.317

level_up is 0.7 to 1.1 % slower, because its latch nodes carry 6.4 fF (n) and 4.8 fF (nb) of extracted wiring
where the schematic estimated 3 fF each. level_down is 14 to 23 % faster, and its skew falls by 22 to 45 %. Most
of that is the schematic's wire loads of 3, 3 and 2 fF on qb, qd and clkb: without them the schematic already
reads 0.544 ns rising and 0.464 ns falling at tt (signoff/blocks.toml with ``--schematic``, commit 14f88bd),
against 0.531 and 0.467 ns extracted in the same configuration. The extracted wiring on those nodes (3.0, 2.2 and
3.4 fF) is then offset, most likely by pre_layout=0 on the extracted devices, which drops the model's own fringe
capacitance and shortens its gate overlap. That share was not measured apart. up_ok is 1 at every corner in both
runs.

signoff/blocks.toml holds one row on each drawn shifter at tt. up_delay reads 3.559 ns against 8 ns and down_skew
0.065 ns against 0.5 ns there (levels bench, tt, commit 14f88bd). Note that signoff/blocks.toml sets none of the
macro's [spice] options, and its levels runs read the clock's 10 to 90 % edges 1.4 to 2.4 times as long as the same
netlists in signoff/aboard_tick.toml (0.147 against 0.086 ns rising at tt, extracted). The bench prints at
0.1 ns steps and these edges last about one step, so the edge figures depend on the time step that the options
allow. The delays and the skew moved by less than 0.02 ns between the two configurations.

Drawn top and abstract
----------------------

layout/aboard_tick.py draws the top cell. It reads each block's GDS from the folder of its own output
(build/gds), copies it into the top layout once and places every instance by the block's bounding box and the
port labels read from that GDS, so a block that grows by a few um still fits. The joins are a table of straight
routes, each a net, a width and a list of points on named metals. Two points at the same place on different
metals get a stack of cuts, and a route that would bend without changing metal stops the script.

The core sits at the bottom with a 24 um channel on its left, where its ports come out on Metal3. The timing
resistor is turned by 180 degrees in that channel under the port rows, so its pads face up. A band over the core
holds timing_c next to the channel, fm_input beside it with its ports facing a narrow gap on the capacitor's
right, and the row of level shifters (xup_fm, xup0 to xup5, then xdown) further right. The decoupling cells sit
over fm_input and over the row's left end, and decap_vmid spans both under the band's top edge. bias_dac is on
top with its pins down, over channel b, which carries every horizontal between the DAC, the shifters and the FM
mirror.

.. list-table::
   :header-rows: 1

   * - Block
     - Lower left (um)
     - Size (um)
   * - osc_core
     - 24, 2
     - 262 by 161.66
   * - timing_r, turned
     - 3.84, 102.08
     - 18.16 by 30.08
   * - timing_c
     - 25, 164.66
     - 87.2 by 84.8
   * - fm_input
     - 116.6, 164.66
     - 76.98 by 25.22
   * - level shifter row
     - 196.58, 171.06
     - 105.1 by 15.7
   * - decap_vdd
     - 114.6, 191.38
     - 43.02 by 12.09
   * - decap_vddl
     - 196.58, 188.26
     - 23.02 by 7.09
   * - decap_vmid
     - 114.6, 224.93
     - 115.3 by 23.94
   * - bias_dac
     - 3, 261.86
     - 305.82 by 137.69

The macro is 311.42 by 399.55 um, 0.1244 mm2, against the 0.125 mm2 that the architecture budgets (Drawn
macro). signoff's LVS gives aboard_tick.area_um2 as 123,810 um2, the box of the drawn shapes, which starts 2 um
above the macro's lower edge.

Routes
~~~~~~

.. list-table::
   :header-rows: 1

   * - Nets
     - Metal and width
     - Path
   * - i1, i2
     - Metal4 0.2 um, 0.7 um pitch
     - straight down from the DAC's pins to the core's rows, between vss shields at 3.6 and 5.7 um
   * - ib1, ib2
     - Metal4 0.2 um
     - step right by 1.4 um on Metal3 just under the DAC, then down beside i2 with a third shield at 8.5 um
   * - i1 of fm_input
     - Metal3 0.2 um
     - from the mirror's port under timing_c to the i1 column
   * - vc
     - TopMetal1 2 um
     - from the capacitor's top plate down over the channel to a stack onto the core's vc row
   * - vr, vmid
     - Metal2 and Metal4 0.2 um
     - vr climbs from the resistor's pad to its row, and vmid joins the resistor, the core's vmid row and its
       four x rows to the capacitor's Metal5 plate, which decap_vmid's gate rail reaches on Metal5
   * - ibias, ifm
     - Metal3 0.2 um
     - to the left edge, ibias through channel b
   * - t0 to t5, t0b to t5b, fm_select, fm_dump
     - Metal4 up from the shifters, Metal3 across channel b, Metal4 down to the DAC or the FM mirror
     - one channel b level each, packed by their spans
   * - trim0 to trim5, fm, clk
     - Metal2 down from the row, Metal3 to the right edge
     - channel a under the row
   * - q
     - Metal3 and Metal4 0.2 um
     - from the core's right edge up the right strip to channel b and down to level_down's input
   * - vss
     - Metal3 1 um row to the left edge, Metal2 0.6 um bus under the band, the left shield
     - joins the core, the DAC's lower tie, fm_input's ring, the resistor's ring, the row and the decoupling cells
   * - vdd
     - Metal3 1 um row to the left edge, Metal2 trunks of 1.4 and 1 um
     - the left trunk climbs to a Metal2 strap over the DAC's upper ring, the right trunk comes down to the row's
       vdd rail, and a Metal2 branch feeds fm_input's well ring and decap_vdd
   * - vddl
     - Metal1 rail stubs, Metal3 0.6 um
     - the row's middle rail to the right edge, and up to decap_vddl's gate rail

Every port is labelled in the top cell on a 1 um piece of Metal3 at the macro's edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
     - Direction
     - Use
   * - vdd, vss
     - left
     - Metal3, 1 um
     - inout
     - power, ground
   * - vmid, ibias, ifm
     - left
     - Metal3, 0.2 um
     - input
     - analog
   * - trim5 to trim0, fm
     - right
     - Metal3, 0.2 um
     - input
     - signal
   * - clk
     - right
     - Metal3, 0.2 um
     - output
     - signal
   * - vddl
     - right
     - Metal3, 0.6 um
     - inout
     - power

layout/abstract.py writes the LEF abstract (build/lef/aboard_tick.lef, CLASS BLOCK, the kit's layer names) and a
black-box Verilog module with the supplies as inout ports (build/verilog/aboard_tick.v) from the GDS and the port
table of layout/aboard_tick.py. Each pin is the pin shape under its label, which must reach the macro's edge. Every
metal that the macro uses is an obstruction over the whole macro except the pin shapes themselves. ``make
abstract`` builds both.

Checks
~~~~~~

On a scratch configuration of kind analog with the corners of signoff/osc_core.toml, and cells/aboard_tick.spice
less its estimated wire loads as the schematic, ``signoff run --only drc,lvs,lef`` passes with no DRC violation,
246 devices and 14 ports matched in LVS, and 14 pins with no metal outside a pin or obstruction in the LEF
(commit 5ed2813). Yosys reads the Verilog module. ``make rules`` passes on every drawn cell and the top, whose
largest N+ to tie distance is 10.70 um (in the decoupling cells) with no wide-metal space violation.

The whole extraction holds 1578 transistors, which tools/merge_extracted.py folds into 237. The routes add
far less capacitance to vc and vr than the wire loads that leave cells/aboard_tick.spice. The table gives each
net's capacitance in the folded extraction of the top less that of its pieces in the blocks' own folded
extractions (commit 5ed2813).

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated wire load
     - Added by the routes
   * - vc
     - 40 fF
     - 5.4 fF
   * - vr
     - 30 fF
     - 1.6 fF
   * - i1
     - 20 fF
     - 37.2 fF (with the FM mirror's branch)
   * - i2
     - 20 fF
     - 25.7 fF
   * - ib1, ib2
     - 20 fF each
     - 19.6 and 25.7 fF
   * - q
     - 10 fF
     - 15.1 fF

With aboard_tick listed in a scratch copy of signoff/aboard_tick.toml with its layout and folded extraction, the
osc bench at tt, code 32 reads 1.29055 MHz, 50.13 % duty and 0.4213 mA, and its 'Schematic of' line names
sg13g2_buf_1 alone. The same bench on signoff/aboard_tick.toml, where the top is still the schematic with its
wire loads, reads 1.2825 MHz, so the whole extraction moves f by +0.63 % (osc bench, ``--corner tt --at trim=32
--samples 0 -j 1``, both on commit 911f300, whose folded extraction equals that of commit 5ed2813). The command
took 54.0 s of one core against 52.9 s. The 34.6 fF that vc loses against its estimate accounts for about
0.34 % of the move (against the 10.1 pF of the vc node), and vr, the threshold node, loses 28 fF. No run
separated the two shares.

The move is 0.03 points over the +0.6 % that design review R25 allows. At the crossings on the same extraction
(benches/crossings.toml in a scratch copy with aboard_tick listed, commit 911f300) code 0 reads 1.2437 MHz at
ff, -40 C (0.50 % below 1.25 MHz, against 1.05 % on the blocks' extractions) and code 63 reads 1.2726 MHz at
ss, 125 C (1.81 % above, against 1.09 %), so both span ends still hold. R has not been re-centred, which stays
open with the crossings on the whole extraction.

Mistakes and their fixes
~~~~~~~~~~~~~~~~~~~~~~~~

The first placement of the decoupling cells read their rails as the middle of each labelled shape, but the gate
risers merge with the gate rail and the strip drops with the vss rail, so the stacks landed inside the cells.
LVS found decap_vmid's gate net unmatched and DRC found three M1.b spaces. Rails are now read where they cross
the cell's left edge, where nothing else joins them. The next build failed M2.b and V1.b where the vss stack on
decap_vmid's rail sat 0.2 um from the cell's first riser. The cuts now land on rail stubs left of the cells, from
Metal4 columns in the gap right of the capacitor, beside the FM steering lines.

Layout fault
~~~~~~~~~~~~

tests/faults/macro_i1_i2_crossed.patch crosses i1 and i2 in the bias line table, so the DAC's i1 reaches the
core's i2 row and the DAC's i2 the core's i1 row. On a copy with the patch applied and the top rebuilt, DRC passes
and LVS fails with "nets wired differently in the layout" against xcore/xintegrator/source_gate,
xcore/xintegrator/copy_gate, xcore/xschmitt/source_gate and xcore/xschmitt/copy_gate (``make
build/gds/aboard_tick.gds`` and the scratch configuration above, on a copy of commit 5ed2813).

Drift over temperature, re-centred
----------------------------------

drift_temp read 1.103 % at ff, 125 C, against its 1.0 % stretch limit. The drift bench gave these signed figures
at 3.3 V, each against 27 C at the same corner and at the code that trims 27 C (drift bench at each corner with
``--at temp=-40,125 --at vdd=3.3``, commit 5f6c8c4):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - -40 C
     - 125 C
   * - tt, 28
     - +0.119 %
     - -0.900 %
   * - ss, 58
     - -0.026 %
     - -0.824 %
   * - ff, 1
     - +0.333 %
     - -1.103 %

R alone does not explain it. With an rhigh share of 7.8 % at tt (6.7 % at bcs, 8.7 % at wcs), R rises from
27 C by +0.46, +0.27 and +0.61 % at -40 C and by +0.18, +0.43 and -0.02 % at 125 C at tt, ff and ss passives
(the cell's rppd and rhigh alone at each corner, in a scratch deck). Taking -0.91 times R's change as its share
of the frequency, since about 9 % of the period is loop delay, the rest of the macro moves the frequency by
+0.53 to +0.58 % at -40 C and by -0.72 to -0.84 % at 125 C at all three corners, about -80 ppm/K. R must fall
with temperature to offset it, which needs a larger rhigh share than the 7.7 % of the plan.

Over the kit's corners rhigh moves by +16.35 % at -40 C and -20.52 % at 125 C from 27 C, and rppd by -0.88 % and
+1.93 %, so each point of share moves the drift by about -0.16 % at -40 C and +0.20 % at 125 C. Both ends move
the same way at every corner, so the share can only trade the cold end against the hot end. The worst of the six
figures is smallest where ss at -40 C and ff at 125 C meet, near a share of 10.9 % at tt, which the sum predicted
at 0.56 %. The head became 4.31 um long and the four segments 24.74 um, which keeps R at tt within 1 Ohm, and the
drawing keeps one orientation for every body and the rppd dummies at both ends:

.. list-table::
   :header-rows: 1

   * - timing_r
     - Segments (w, l)
     - Head (w, l)
     - rhigh share at tt, bcs, wcs
     - R at tt, 27 C
   * - before (commit 5f6c8c4)
     - 1u, 25.6u
     - 2u, 3.06u
     - 7.8, 6.7, 8.7 %
     - 28836 Ohm
   * - re-centred (commit 6e56095)
     - 1u, 24.74u
     - 2u, 4.31u
     - 10.9, 9.3, 12.1 %
     - 28837 Ohm (``make rtc``)

R itself now moves from 27 C by +0.99 and -0.51 % at tt, +1.20 and -0.78 % at ss and +0.73 and -0.17 % at ff
passives, at -40 and 125 C (``make rtc``, commit 6d48ef6, whose timing_r is that of 6e56095). That is more than
the 0.75 % that design review R4 gives R alone, and the drift of the whole macro is what the share now centres.
The drift bench then read (commit 6e56095, the same runs):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - -40 C, 3.3 V
     - 125 C, 3.3 V
     - Predicted
   * - tt, 28
     - -0.374 %
     - -0.262 %
     - -0.365, -0.269 %
   * - ss, 59
     - -0.568 %
     - -0.121 %
     - -0.562, -0.125 %
   * - ff, 1
     - -0.091 %
     - -0.558 %
     - -0.083, -0.561 %

drift_temp is now 0.568 % at worst (ss, -40 C), against 1.103 %, and ff at 125 C reads 0.558 %. The locked drift
row, at 3.0 and 3.6 V, reads at most 0.742 % (ss, 125 C, 3.0 V), inside its 2.0 %:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C, 3.0 V
     - -40 C, 3.6 V
     - 125 C, 3.0 V
     - 125 C, 3.6 V
   * - tt
     - -0.496 %
     - -0.278 %
     - -0.438 %
     - -0.160 %
   * - ss
     - -0.717 %
     - -0.453 %
     - -0.742 %
     - +0.074 %
   * - ff
     - -0.194 %
     - -0.005 %
     - -0.660 %
     - -0.481 %

(drift bench at each corner with ``--at temp=-40,125 --at vdd=3.0,3.6``, commit 6e56095). One attempt was made
and kept. timing_r passes the kit's DRC, LVS in netgen (``signoff run --only drc,lvs`` on a scratch configuration
of kind analog with the corners of signoff/osc_core.toml) and ``make rules``, and measures 18.16 by 29.22 um
(530.64 um2, from 546.25).

A larger share widens R's spread between passive corners, so the span ends move while the frequency at tt does not
(osc bench, commit 6e56095, against the sign-off run of commit 18ca139):

.. list-table::
   :header-rows: 1

   * - Row
     - Commit 18ca139
     - Commit 6e56095
     - Margin to 1.25 MHz
   * - freq_mid_typ (tt, code 32)
     - 1.2825 MHz
     - 1.2824 MHz
     - not a span end
   * - span_code63 (ss, -40 C, code 63)
     - 1.2807 MHz
     - 1.2693 MHz (-0.89 %)
     - 1.5 %
   * - span_code0 (ff, 125 C, code 0)
     - 1.2215 MHz
     - 1.2341 MHz (+1.03 %)
     - 1.3 %

The crossings that left about 1 % at each span end pair the passives with the opposite temperature, where the
share's two effects nearly cancel. By the same sum, R at ff, -40 C falls by 0.06 %, which raises code 0 there by
about 0.06 % towards 1.25 MHz, and R at ss, 125 C falls by 0.36 %, which raises code 63 there by about 0.3 %, away
from it. The crossings were not rerun.

Jitter bench operating point
----------------------------

At ss the jitter bench reached five of its seven operating points only by ngspice's transient fallback on commit
5f6c8c4, and six on commit 6e56095. The fallback runs the circuit for a fixed time and keeps the state that it
reaches, which had not settled: the integrator current that sets the ramp slope read 6 % low. At ss the slope
read 1.421 V/us from the fallback and 1.510 V/us from a converged point, and the estimate 454.3 against 427.6 ps
(jitter bench at ss, commit 6e56095, and the same deck with the node sets below).

A scratch copy of the bench at ss that held the macro's blocks alone failed the same way, while the comparator
copy alone converged by gmin stepping. These options each left the macro's point to the fallback (copies at ss,
commit 6e56095): ``noopiter``, 100 gmin and source steps, ``itl1`` and ``itl6`` at 1000, ``gmin=1e-15``,
``reltol=1e-3``, ``abstol=1e-10 vntol=1e-5``, ``noopiter`` with 200 gmin steps, and source stepping alone in 50
and 300 steps. Source stepping alone in 1000 steps found the macro's point, but in the whole bench it failed
every operating point at tt and two at ss, and ``srcsteps=1000`` with gmin stepping left all seven at ss to the
fallback.

Node sets now start every analysis near the settled point. tools/nodeset.py writes benches/jitter_nodeset.inc from
the node voltages that a copy of the bench printed after its first operating point at ss, for every node of
bias_dac, osc_core and the comparator copy and the nets between them (106 nodes), with the nodes above mid-rail
written from vdd down so that the file serves every supply. Subsets that an elimination kept on the macro alone
(41 and 47 nodes) were less robust, and the 41 rounded to 1 mV left two points of the whole bench at ss to the
fallback. The whole set, written to 10 uV, converges by Newton iteration alone at ss. The comparator's offset
sweep now spans 5 mV either side of balance instead of 20 mV, because at -20 mV its first point lies too far from
the set values. The null lies within 0.26 mV of zero at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Operating points of the seven analyses
     - rms_ps, commit 6e56095
     - rms_ps, commit d2693b4
   * - tt
     - source stepping after gmin stepping fails
     - 353.35
     - 353.35
   * - ss
     - Newton iteration from the node sets
     - 454.31 (six by the fallback)
     - 427.64
   * - ff
     - source stepping after gmin stepping fails
     - 374.28
     - 374.28

No run on commit d2693b4 started the fallback (jitter bench at tt, ss and ff, each log searched for "Transient op
started"). The node sets hold the names of the extracted nets, so after a change of the blocks the file must be
written again if ss falls back to the transient once more.

Jitter by noise source
----------------------

A copy of the jitter bench at tt asked ngspice for every generator's spectrum (``noise`` with one point a
summary), and each device's spectra were weighted and integrated as the bench weights the total. The device totals
add up to the bench's figures to five digits (527.28 uV at the threshold and 280.49 uV at the comparator, 353.35
ps, commit d2693b4). The threshold node carries 77.9 % of the variance and the comparator 22.1 %.

.. list-table::
   :header-rows: 1

   * - Device
     - Block
     - Share of the jitter variance
   * - xsource_out (PMOS source into om, w=28u l=12u ng=4)
     - Schmitt DVCCTA of osc_core
     - 35.3 %
   * - four rppd segments (about 6.4 % each)
     - timing_r
     - 25.4 %
   * - xinput_y1 and xinput_y2 (about 6.0 % each)
     - the bench's comparator copy (dvccta)
     - 12.0 %
   * - rhigh head
     - timing_r
     - 3.1 %
   * - xsource_ref
     - Schmitt DVCCTA
     - 3.0 %
   * - xinput_xs and xinput_mid
     - comparator copy
     - 4.2 %
   * - xsource_out_cascode
     - Schmitt DVCCTA
     - 2.1 %
   * - xsource_tail
     - Schmitt DVCCTA
     - 2.0 %
   * - I2 source group (83 fingers on pg)
     - bias_dac
     - 1.8 %
   * - xta_copy
     - Schmitt DVCCTA
     - 1.7 %
   * - xpre_load_a and xpre_load_b
     - comparator copy
     - 3.3 %

Every other device adds less than 1 %. The spectrum that xsource_out puts on the threshold node is flat at 21.8
nV/rtHz from 100 kHz to 30 MHz and rises below that to 50 nV/rtHz at 1 kHz. The weight suppresses the low
frequencies, and half of the weighted integral lies above 40 MHz, where the comparator's response still passes 0.5
to 0.7 of it, so the source's channel thermal noise sets its share. The names that ngspice gives the PSP model's
generators repeat one name and their parts do not add up to the device total, so no split within a device is
given.

The source's thermal noise current goes with its transconductance, so at a fixed current only a higher overdrive
lowers it. One attempt narrowed the DVCCTA's PMOS source units (source_ref, source_out and source_tail, which are
matched) from 7u to 5u at l=12u, in cells/dvccta.spice and in the drawn array of layout/dvccta.py, which lowers
their transconductance by about the square root of 5/7 (commit 6d48ef6). The drawn core passes the kit's DRC, LVS
in netgen (``signoff run --only drc,lvs`` on a scratch copy of signoff/osc_core.toml) and ``make rules``, and
measures 262 by 157.66 um (41307 um2), 4 um lower than before.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Source units 7u (commits 6e56095, d2693b4)
     - Source units 5u (commit 6d48ef6)
   * - jitter at tt, ss, ff (jitter)
     - 353.35, 427.64, 374.28 ps
     - 341.90, 412.07, 363.18 ps
   * - freq_mid_typ, duty, supply current (osc at tt, code 32)
     - 1.2824 MHz, 50.12 %, 0.4213 mA
     - 1.2833 MHz, 50.12 %, 0.4213 mA
   * - span_code63 (osc at ss, code 63)
     - 1.2693 MHz
     - 1.2696 MHz
   * - span_code0 (osc at ff, code 0)
     - 1.2341 MHz
     - 1.2349 MHz
   * - stability, x_loop_peak (stab at ss)
     - 180 degrees, -8.74 dB (sign-off run of commit 18ca139)
     - 180 degrees, -8.71 dB
   * - om_swing at 16 and 23 uA (dvccta at ss)
     - 0.018, 0.058 % (commit 241a5ee)
     - 0.025, 0.114 %
   * - ta_mean_integrator, ta_mean_schmitt, ta_source_sink (dvccta at tt, 30 samples)
     - 0.618, 0.793, 1.0 % (sign-off run of commit 43a0055)
     - 0.617, 0.797, -0.987 %
   * - drift, worst of -40 and 125 C at 3.0 and 3.6 V over tt, ss, ff (drift)
     - 0.742 %, ss, 125 C, 3.0 V (commit 6e56095)
     - 0.797 %, ss, 125 C, 3.0 V (commit 8e280a7, the same cells)
   * - drift_temp at -40 and 125 C, tt (drift)
     - -0.374, -0.262 % (commit 6e56095)
     - -0.377, -0.263 %
   * - drift_temp at -40 and 125 C, ss (drift)
     - -0.568, -0.121 % (commit 6e56095)
     - -0.568, -0.131 %
   * - drift_temp at -40 and 125 C, ff (drift)
     - -0.091, -0.558 % (commit 6e56095)
     - -0.094, -0.560 %

The estimate fell by 3.0 to 3.6 %. A 15 % lower noise power from source_out, which held 35 % of the variance,
predicts 2.8 %. Every locked row that was run stays inside its limits, so the change was kept. The PMOS sources
now run nearer the edge of saturation at ss, which doubles om_swing at 23 uA, still under its 0.3 %. The stab
bench's trip window, which no row holds, read 180 degrees at -0.31 dB at ss with code 63 and full-scale FM, and
was not run with 7u units on the drawn blocks for comparison. The matching rows hardly move, because the sources
were not their largest term. The duty row under mismatch and the model, trim, FM, startup and DAC benches were not
run with the narrower sources.

The jitter row stays missed at 341.9 ps (tt), 412.1 ps (ss) and 363.2 ps (ff) against 200 ps. Reaching it needs
about two thirds less variance, while source_out and R's own thermal noise now hold about 30 % each. Both reach
the decision through the comparator's wide response, so a narrower band at the threshold node, not a device size,
is the lever left, and it was not tried.

Macro on its whole extraction
-----------------------------

aboard_tick is listed in signoff/aboard_tick.toml and benches/crossings.toml with its layout and the folded
extraction of the whole macro (``make merged``: 1578 transistors folded into 237, 157 shorted dummies dropped,
the kit's 11 resistors and capacitors and 1416 wiring capacitors kept). Every bench that holds the top (osc,
startup, code_step, fm_static, fm_sweep, fm_step, and through the osc deck and benches/fit_macro.sp the drift,
model and trim commands) now simulates the whole extraction, routes between blocks included, and signoff's
'Schematic of' line names only sg13g2_buf_1, the kit's cell that loads CLK in the benches. The dac and levels
benches simulate their own drawn blocks, and the dvccta bench the DVCCTA's schematic. The stab, jitter and ramp-fit
benches build their own top level around the drawn blocks, because each holds a node of the loop; the stab and
ramp-fit benches now load it with the route capacitance that the whole extraction gives (vc 5.4 fF, vr 1.6 fF,
q 15 fF, i1 37 fF, i2 26 fF, ib1 20 fF, ib2 26 fF; Drawn top and abstract) in place of the estimates. The
estimated wire loads have left cells/aboard_tick.spice and the two level shifters.

signoff/macro.toml (kind analog) holds the whole drawn macro: DRC in the kit's deck, LVS in netgen against
cells/aboard_tick.spice (246 devices and 14 ports), extraction, the LEF check of build/lef/aboard_tick.lef, the
row macro_frequency on the whole extracted macro at tt and the stretch row macro_area, and fault_layout_macro
(i1 and i2 crossed in the bias line table), which LVS catches.

Two circuit faults patched cells/aboard_tick.spice alone, and once the top signs off on its extraction signoff
would refuse that netlist against the patched schematic. Each slip is now made in the top's layout and schematic
alike, and the fault's build rebuilds the whole extraction. fault_circuit ends the DAC's i1 line on the core's i2
row, which leaves the core's i1 port open; on a copy of commit 7ffdd6c the startup row read 8.64 periods at tt
(the bench's lower bound, as the clock never starts). fault_fm crosses the FM shifter's outputs in the shifter
table and in the schematic.

The first faults run failed to build fault_circuit: "FileNotFoundError: /tmp/via_stack_code_pre.py". The kit's
PCell library writes a preprocessed module under one fixed name in the temporary folder and deletes it after the
import, and the fault copies build their layouts at once, so one build removed the file of another. layout/draw.py
now gives each build a temporary folder of its own. The five cells drawn in parallel after the fix equal those
drawn one at a time (KLayout's LayoutDiff).

R re-centred
~~~~~~~~~~~~

With the rhigh share of Drift over temperature, re-centred and the narrower DVCCTA sources of Jitter by noise
source, the whole extraction read 1.2914 MHz at tt, code 32 (osc bench, commit 3e64cd2), 0.40 % above the
1.2863 MHz on which design review R25 set its budget, and the crossings left code 0 at ff, -40 C, 3.0 V only
0.38 % below 1.25 MHz (1.2452 MHz) against 2.14 % above it for code 63 at ss, 125 C, 3.0 V (1.2768 MHz;
osc bench on benches/crossings.toml, same commit). No span end failed, but the margins were lopsided, so every
rppd segment and the rhigh head were lengthened by 0.9 % (24.74 to 24.96 um, 4.31 to 4.35 um), which keeps the
share. f at tt became 1.2809 MHz (macro_frequency, ``signoff run signoff/macro.toml``, commit d62fc39), and the
two span ends at the crossings 1.2350 MHz (1.20 % below) and 1.2665 MHz (1.32 % above) (osc bench on
benches/crossings.toml, the same commit).

Row moves
~~~~~~~~~

The sign-off run of commit d62fc39 against that of commit eee6faf (README, Results) moved these rows by more than
0.5 %. span_code63 at ss fell from 1.2807 to 1.2679 MHz and span_code0 at ff rose from 1.2215 to 1.2318 MHz: the
routes raised f by about 0.6 %, R's larger rhigh share makes R rise more at -40 C (the ss corner) and fall more at
125 C (the ff corner), and R's 0.9 % lengthening lowered both. freq_mid_typ moved by -0.12 % (1.2809 MHz), the sum
of the routes and R's lengthening, and trim_typ went from 0.182 to 0.314 % at the same code 28. drift fell from
1.42 to 0.78 % and drift_temp from 1.10 to 0.58 % with the share. startup fell by 0.10 to 0.13 periods at every
corner (0.54, 0.75 and 0.58 periods at tt, ss and ff), which was not traced. x_loop_peak fell by 1.7 to 1.8 dB,
because the stab bench's own top level now carries the routes' capacitance (-10.51 dB at ss with it, against
-8.71 dB without on commit 6d48ef6). jitter fell by 3 % at tt and ff with the narrower sources and by 12 % at ss,
where the operating point now converges. om_swing rose from 0.058 to 0.114 % at ss and 23 uA with the narrower
sources, and level_down_skew fell from 0.292 to 0.166 ns at ss once level_down was drawn. Every other row moved by
less than 0.5 %, and fm_step still misses at tt and ff.

CI took 2041 s on 8 cores and 225.8 minutes of user CPU (``.ci/run`` under GNU time on a clean clone of commit
d62fc39), over its 30 minute aim. The spec check of signoff/aboard_tick.toml alone took 1664 s against 1483 s.
That run's osc_core fault failed to apply, because its patch still held the PMOS source units' old width in its
context. The patch was mended (commit e5a0eb6), and ``signoff run signoff/osc_core.toml`` then caught the fault
in LVS and gave SIGNOFF PASS. The next run, on a clean clone of commit 2507730, was green in 2100 s and 232.4
minutes of user CPU, with the same figures, SIGNOFF PASS for signoff/osc_core.toml, signoff/blocks.toml and
signoff/macro.toml, SIGNOFF OPEN for signoff/aboard_tick.toml (fm_step alone, on signoff/pending) and every fault
caught.

Crossings on the whole extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` ran twice on the whole extraction. On commit 7ffdd6c, before the rhigh share and the narrower
sources, code 0 at ff, -40 C read 1.2437 MHz (0.50 % below 1.25 MHz) and code 63 at ss, 125 C 1.2726 MHz (1.81 %
above), and every other figure was inside its row but fm_step. On commit e5a0eb6, after R was centred, they read
1.2350 and 1.2665 MHz (1.20 and 1.32 %), and every figure is again inside its row but fm_step (design review,
Process crossings, which has the table). The trip window of the stab bench, held by no row, peaks at +3.1 dB with
a 10.3 degree margin at ss, -40 C, 3.6 V, VDDL 1.08 V, against +0.6 dB there on commit 7ffdd6c, and stays open
with design review R13.
