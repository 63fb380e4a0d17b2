# aboard-tick

aboard-tick is a trimmed 1.25 MHz RC relaxation oscillator hard macro on IHP SG13G2. It runs from a 3.0 to 3.6 V
supply on sg13_hv devices over -40 to 125 C and delivers a 1.2 V CMOS clock for a sensor interface on a chip
with no crystal. The core is the DVCCTA pulse generator of "Realization of DVCCTA Based Versatile Modulator"
(section 3): one DVCCTA charges a cap_cmim capacitor with plus or minus I1, and a second DVCCTA with an rppd
resistor is a Schmitt trigger with thresholds at plus or minus I2 R about mid-rail, so f = I1 / (4 R C I2).
A 6-bit binary current DAC trims I1 in steps of one unit in 105, and in FM input mode a quarter of the current
sunk at IFM is added to I1, so the frequency follows IFM.

```
            TRIM[5:0] (VDDL)        IBIAS 10 uA        VMID
                 |                      |                |
          +------v------+        +------v------+         |
          | level_up x6 |------->|  bias_dac   |         |
          +-------------+  t,tb  +--+---+---+--+         |
      FM (VDDL)   IFM               |   |   |            |
          |        |   +----------+ |   |   |            |
    +-----v----+   +-->| fm_input |-+   |   |            |
    | level_up |------>|  IFM/4   | |   |   |            |
    +----------+       +----------+ |   |   |            |
                                 I1 | I2| ib1,ib2        |
                              +-----v---v---v------------v-----+
                              | osc_core                       |
                              |  DVCCTA1 (integrator) -> vc ---+--[ C 4 x 2.5 pF ]--+
                              |  DVCCTA2 (Schmitt)    -> vr ---+--[ R rppd+rhigh ]--+-- VMID
                              |  state buffer -> q             |
                              +---------------+----------------+
                                              | q (VDD domain)
                                       +------v------+
                                       | level_down  |----> CLK (VDDL, 1.2 V)
                                       +-------------+
```

## Results

The figures come from `signoff run signoff/aboard_tick.toml`, as `.ci/run` started it on a clean clone of commit
2507730 with an empty HOME (the sign-off run; the run of commit d62fc39 gave the same figures), unless the table
names another run. Every bench that holds the top
simulates the whole drawn macro, extracted and folded (Layout, below), routes between the blocks included, and a
bench that holds a block alone simulates that block's own folded extraction. The only cell simulated from a netlist
in those benches is the kit's sg13g2_buf_1, which loads CLK as the next stage would, so signoff's own tables mark
their rows "met on the schematic". The last column gives the same row in the previous sign-off run (commit eee6faf),
where osc_core, the DAC, fm_input, R and C were extracted and the level shifters and the routes were schematics with
estimated wire loads.

| Row | Limit | Figure | Where | Commit eee6faf |
|---|---|---|---|---|
| freq_mid_typ | 1.1875 to 1.3125 MHz | 1.2809 MHz | tt, code 32 | 1.2825 MHz |
| span_code63 | at least 1.25 MHz | 1.2679 MHz worst (ss) | every corner, code 63 | 1.2807 MHz |
| span_code0 | at most 1.25 MHz | 1.2318 MHz worst (ff) | every corner, code 0 | 1.2215 MHz |
| drift | at most 2.0 % | 0.78 % worst (ss, -40 C, 3.0 V) | -40 and 125 C, 3.0 and 3.6 V, every corner | 1.42 % |
| drift_temp (stretch) | at most 1.0 % | 0.58 % worst (ss, -40 C), met | -40 and 125 C, 3.3 V, every corner | 1.10 %, missed |
| duty | 47 to 53 % | 49.73 to 50.45 % (code 0), 49.89 to 50.54 % (code 63) | mean and 3 sigma bounds of 30 samples, tt | 49.57 to 50.43 %, 49.83 to 50.56 % |
| startup | at most 3 periods | 0.75 periods worst (ss) | 10 us supply ramp, every corner | 0.85 periods |
| supply_current | at most 0.7 mA | 0.421 mA | tt, code 32 | 0.421 mA |
| swing | at least 90 % | 99.998 % worst | every corner | 99.998 % |
| stability | at least 45 deg | 180 deg (no crossover) | X loop broken at the X outputs on osc_core, VMID through 200 Ohm and 1 kOhm, code 32 with FM low and code 63 with FM high at 10 uA, every corner | 180 deg |
| x_loop_peak (design review R13) | at most -6 dB | -14.3 dB tt, -10.4 dB ss, -18.9 dB ff | same static points and bias states | -12.5, -8.7, -17.1 dB |
| jitter (stretch) | at most 200 ps | 343 ps tt, 414 ps ss, 364 ps ff, missed | every corner | 353, 472, 376 ps |
| model_agreement | at most 1 % | 0.035 % tt, 0.008 % ss, 0.026 % ff | model against transistors, codes 0, 16, 32, 48 and 63, every corner | 0.030, 0.013, 0.034 % |
| trim_typ | at most 1.5 % | 0.314 % (code 28, 1.2461 MHz) | tt, code chosen by the trim search on the model fitted at tt | 0.182 % (code 28) |
| trim_miss (design review R17) | at most 12 counts | 3 tt (code 28), 3 ss (code 60), 3 ff (code 2) | trim search on the model fitted at each corner | 2, 2, 3 |
| trim_error_flag (design review R17) | 0 | 0 | same | 0 |
| dac_step | at most 1.0 % | 0.953 % worst (ff) | every corner, all 64 codes | 0.953 % |
| dac_monotonic | at least 0 % | 0.598 % worst (ss) | every corner, all 64 codes | 0.598 % |
| dac_step_mismatch, dac_monotonic_mismatch (second review, DAC matching) | at most 1.0 %, at least 0 % | 0.964 % (sample 36), 0.589 % (sample 3) | 200 samples, tt | 0.964 %, 0.589 % |
| core_duty (signoff/osc_core.toml) | 47 to 53 % | 50.10 to 50.55 % | osc_core alone at its nominal bias, every corner | 50.07 to 50.58 % |
| core_area (stretch) | none | 41307 um2 | drawn core | 42355 um2 |
| macro_frequency (signoff/macro.toml, design review R25) | 1.2709 to 1.2940 MHz | 1.2809 MHz | whole extracted macro, tt, code 32 | none |
| macro_area (signoff/macro.toml, stretch) | none | 122559 um2 (0.1226 mm2) | box of the drawn macro; its LEF is 311.42 by 395.55 um | none |

Every move of more than 0.5 % comes from one of four changes (design notes, Macro on its whole extraction). The
routes carry far less capacitance on vc and vr than the wire loads that left the top schematic, which raised f by
about 0.6 %. The rhigh share of R went from 7.8 to 10.9 % to centre the drift over temperature (design notes, Drift
over temperature, re-centred), which moves R at -40 and 125 C and with it the span ends at ss (-40 C) and ff
(125 C), and brought drift and drift_temp down. R was then lengthened by 0.9 % to centre the span ends at the
crossings, which lowered f at tt by 0.8 % and trim_typ follows at the same code. The DVCCTA's PMOS source units were
narrowed from 7 to 5 um against jitter (design notes, Jitter by noise source), which shrank the core by 4 um and
took 3 % off the jitter estimate at tt and ff. At ss the estimate fell by 12 %, most of it because its operating
point now converges instead of coming from ngspice's transient fallback. startup fell
by 0.1 periods at every corner, which was not traced. x_loop_peak fell by 1.7 to 1.8 dB because the stab bench's
own top level now carries the routes' capacitance in place of the estimates. Every other row moved by less than
0.5 %.

The planted faults are caught in the sign-off run. fault_circuit (the DAC's i1 line ended on the core's i2 row,
in the top's layout and schematic alike, so the integrator gets no I1) is caught by the startup row.
fault_circuit_model (one unit of bit 4 drawn and netlisted as a unit of bit 5, in the DAC's layout and schematic
alike) is caught by the dac_step row. fault_fm (the two outputs of the FM level shifter crossed onto fm_input's
select and dump pins, in the top's shifter table and schematic alike) is caught by the fm_off row. fault_logic (the
trim search's nearer-code comparison reversed) is caught by the logic_bench row. fault_layout, fault_layout_dac and
fault_layout_macro are caught by LVS (Layout, below).

`.ci/run` on that clean clone took 2100 s on 8 cores and 232.4 minutes of user CPU (GNU time, and the run's own
`times`), over the 30 minute aim by 5 minutes. The spec check of signoff/aboard_tick.toml took 1720 s and its
faults 145 s, against 1483 and 119 s in the previous sign-off run (1680 s in all), and signoff/macro.toml, which is
new, 114 s by the sum of its checks' times. The run of commit d62fc39 took 2041 s and 225.8 minutes, and there the
osc_core fault failed to apply, because its patch still held the source units' old width; the patch was mended in
commit e5a0eb6. One osc transient at tt,
code 32, on the whole extraction took 52.2 s of user CPU (osc bench, commit 4946f08; 57.1 s of wall time on
commit 3e64cd2), against 56.5 s with the five blocks extracted and the top a schematic (commit 18ca139). Worst means worst over the corners and conditions of the row.

aboard_tick's verdict is SIGNOFF OPEN: every row is met but fm_step, which stands in signoff/pending after three
recorded designs (FM input mode, below), beside the stretch row jitter. The configurations of the drawn cells and
the whole macro, signoff/osc_core.toml, signoff/blocks.toml and signoff/macro.toml, give SIGNOFF PASS. Only
SIGNOFF PASS is signed off.

These rows hold a block alone. The dvccta bench simulates the DVCCTA's schematic, because the DVCCTA is drawn
only inside osc_core, and the levels bench the drawn level shifters, extracted and folded:

| Row | Limit | Figure | Where | Commit eee6faf |
|---|---|---|---|---|
| x_current, z_current (design review R3) | at most 30 uA | 3.18 uA (ff), 19.68 uA (ss) worst | DVCCTA schematic alone, integrator at 16 and 23 uA, every corner | 3.18, 19.68 uA |
| om_swing (design review R28) | at most 0.3 % | 0.114 % worst (ss, 23 uA) | change of the O- current over VMID plus or minus 0.45 V, DVCCTA schematic alone, 16 and 23 uA, every corner | 0.058 % |
| ta_mean_integrator, ta_mean_schmitt (second review, mirror matching) | within 1.2 % | 0.617 %, 0.797 % (mean plus 3 sigma) | DVCCTA schematic alone, 30 samples | 0.618, 0.793 % |
| ta_source_sink | within 6 % | -0.99 % worst bound | DVCCTA schematic alone, 30 samples | -1.00 % |
| level_up_function | 1 | 1 | drawn level_up, every corner | 1 (schematic) |
| level_down_skew | within 1 ns | 0.166 ns worst (ss) | drawn level_down, every corner | 0.292 ns (schematic) |

om_swing doubled at 23 uA because the narrower PMOS sources run nearer the edge of saturation at ss, and
level_down_skew fell because the schematic's estimated wire loads overstated its stages' load (design notes, Drawn
level shifters and decoupling).

The trim search's rows are judged on the RTL in Icarus and on the routed block of the stock flow:

| Row | Limit | Figure | Where |
|---|---|---|---|
| logic_bench | no failed check | 0 | self-checking bench around the model, 11 parameter sets of tests/cases |
| logic_reset | no unknown output bit after reset | 0 | reset test on the RTL and on a gate netlist of the kit's cells |
| flow_setup | at least 0 ns | 4.595 ns | routed block, slow and fast libraries, 5 % derate |
| flow_hold | at least 0 ns | 0.107 ns | same |
| flow_routed | no violation | 0 | routing DRC and antenna checks of the routed block |

Longer runs, outside CI, on the schematic before the core was drawn:

| Run | Limit | Figure | Run |
|---|---|---|---|
| span ends under mismatch | every sample on its side of 1.25 MHz | 1.2720 to 1.2898 MHz (code 63, ss); 1.2215 to 1.2365 MHz (code 0, ff) | 30 samples, `make span-mc`, commit 786dddf |
| duty under the mismatch set (design review R12) | 47 to 53 % | code 0: mean 50.040 %, sigma 0.106, 3 sigma 49.72 to 50.36 %, worst 49.763 % (sample 74) and 50.336 % (sample 126); code 63: mean 50.127 %, sigma 0.094, 3 sigma 49.85 to 50.41 %, worst 49.878 % (sample 74) and 50.383 % (sample 100) | 200 samples, tt, `make mc`, commit 786dddf |
| VMID through 200 against 1 Ohm (design review R2) | within 0.3 % | 1.2875 against 1.2882 MHz, 0.05 % | tt, code 32, `make vmid`, commit 786dddf |
| one macro transient | under 60 s of one core | 37.3 s of user CPU | tt, code 32, `make tb`, first macro |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | ground | | common ground |
| VDDL | supply | 1.08 to 1.32 V | logic supply of the level shifters and the clock buffer |
| IBIAS | input | VDD | 10 uA bias current, sunk by the macro |
| VMID | input | VDD | mid-rail reference, VDD/2, from a source of 1 kOhm or less |
| IFM | input | VDD | FM current, 0 to 10 uA, sunk by the macro; zero means an open pin |
| TRIM[5:0] | input | VDDL | static trim code, bit 5 the MSB |
| FM | input | VDDL | FM mode, high adds IFM / 4 to I1 |
| CLK | output | VDDL | 1.25 MHz clock |

The subcircuit is `aboard_tick vdd vss vddl ibias vmid ifm trim5 trim4 trim3 trim2 trim1 trim0 fm clk` in
cells/aboard_tick.spice. In the drawn macro every port is a pin on Metal3 at the macro's edge, listed under Layout
with the LEF abstract and the black-box Verilog module. IFM sits at an NMOS diode voltage whether FM is high or low. A source
that leaks into IFM while FM is high adds its leakage to the FM current, so a pin with no FM current is left
open.

VMID takes the X outputs of both DVCCTAs, I1, I2 and their reversal at every flip, and 9.5 pF of on-chip
decoupling sits on it. The largest source resistance that the macro accepts on VMID is 1 kOhm: the stab bench
runs the X loop at 200 Ohm and at 1 kOhm, and the osc bench at code 32 ran 0.10 % slower at 1 kOhm than at
200 Ohm at tt, ss and ff on the schematic (osc bench with `--at rvmid=200,1000`, commit 0d84b4c; design notes, X loop on VMID). osc_core brings each DVCCTA's X output and X sense
input out as ports of their own (`integrator_x`, `integrator_xs`, `schmitt_x`, `schmitt_xs`), which
cells/aboard_tick.spice joins to VMID, so that the X loop can be broken on the drawn core too.

## FM input mode

fm_input (cells/fm_input.spice) sinks IFM into four NMOS units and copies a quarter of it with a fifth, and a
1:1 cascoded PMOS mirror, biased by a stack of diode-connected units, returns that current to the i1 net between
bias_dac and osc_core. There is no standing current, so with FM high and no current into IFM, I1 is exactly the
trimmed I1. FM reaches fm_input through a seventh level_up. While FM is low the mirror's output is steered into a
hold diode that sits near the potential of i1, so IFM stays sunk and an FM edge does not pull on i1. The trim bits
steer their currents the same way (design notes, Trim steering). The frequency follows

    f = (I1(code) + IFM / 4) / (4 R C I2 + 4 td (I1(code) + IFM / 4))

The design value of the FM sensitivity, the slope through IFM = 1 and 10 uA at code 32, is 17.3 kHz/uA at tt.
It is the slope of the model fitted at tt (model bench, commit af0d050, FM ratio 0.2505) with its FM ratio set
to exactly 1/4, and the row fm_sensitivity holds it within 10 %. The trim search runs with FM held low, because
it cannot see an FM current.

The FM rows are the project's own, at code 32 and every corner unless stated, from the sign-off run of commit
2507730, on the whole extracted macro. IFM is the metered pin current, which includes the 0.23 to 0.31 uA that the bench source's 10 MOhm shunt
adds, so the points "1 uA" and "10 uA" lie at about 1.27 and 10.25 uA (design notes, FM benches and model).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| fm_linearity | at most 1 % of the full-scale deviation | 0.344 % | 0.320 % | 0.411 % | fm_sweep, five currents from 1 to 10 uA |
| fm_sensitivity | 15.57 to 19.03 kHz/uA at tt | 17.39 kHz/uA | 14.53 (printed) | 20.72 (printed) | fm_sweep, slope through 1 and 10 uA |
| fm_zero | within 0.05 % | 0.0051 % | 0.0051 % | 0.0078 % | fm_static, FM high with IFM open against FM low |
| fm_off | within 0.05 % | -0.0044 % | -0.0024 % | -0.0065 % | fm_static, FM low, 10 uA against IFM open |
| fm_step | within 1 % | -2.18 %, missed | -0.99 %, within | -5.02 %, missed | fm_step, 1 to 10 uA and back at 1/8, 3/8, 5/8 and 7/8 of the period |
| fm_edge | at most 1 % | 0.081 % | 0.157 % | 0.452 % | fm_sweep, FM edges both ways at 10 uA, four phases |
| fm_duty | 47 to 53 % | 50.25 % | 50.03 % | 50.55 % | fm_sweep, FM high at 10 uA |
| fm_model | within 1 % | 0.016 % | 0.015 % | 0.035 % | model bench, FM high at 1 and 10 uA |

fm_step misses at tt and ff, and at ss it lies just inside the limit (-0.99 %, against -1.02 % in the previous sign-off run). The integrator follows a step of I1 through its input diode and the large mirrors
behind it with about 100 ns of lag, so a step that lands just before a period begins moves that whole period. An
ideal current step into i1 already leaves 2.6 % at tt and 4.6 % at ff. A lead capacitor of 1.4 pF from IFM to
the mirror output cut the excess of a step from 22.3 to 12.2 ns upward and from 31.0 to 22.5 ns downward at tt,
and was not kept (design notes, FM step response). The row needs a
faster integrator bias path in the drawn core and stands in signoff/pending. Steps at 1/8 and 3/8 of the period
stay within 0.36 % at every corner, and at 5/8 of the period ff reads -1.53 % (sign-off run).

## Feedback loops

| Loop | Path | Shown by |
|---|---|---|
| X loop | X outputs into VMID, back through the X sense, reference and Y inputs of both DVCCTAs | stab bench, rows stability and x_loop_peak, VMID through 200 Ohm and 1 kOhm |
| O- loop at the integrator's trip point | O- current through C into VMID, the integrator's inputs on VMID, Z and the transconductance pair | stab bench, figures trip_pm_deg and trip_peak_db (printed, held by no row); osc bench with VMID through 1 kOhm |
| relaxation loop | integrator, C, Schmitt, R | osc, startup and jitter benches |
| Schmitt hysteresis | the Schmitt's O- current through R back to its own Y1 | osc and startup benches (rows swing, duty and startup) |
| level_up latch | cross-coupled pair of each trim level shifter | levels bench, row level_up_function |

The jitter bench starts its operating points from the node sets in benches/jitter_nodeset.inc, which
tools/nodeset.py writes from the node voltages of a settled point at ss, because ngspice otherwise reached five of
its seven points at ss only by its transient fallback (design notes, Jitter bench operating point). A change to a
block that the bench holds calls for a new file from the same script.

## Model

model/aboard_tick_model.sv is a timed real-number model of the macro with its ports TRIM[5:0], FM, IFM (a real
input, in A) and CLK. The parameter defaults in the source are design values, not a fit to the transistors. The
model agrees with the macro only with the set that the model bench fits and prints at that corner. It steps the
capacitor voltage from reversal to reversal, so each half period is C (threshold - vc) / I1 plus the loop delay,
and the capacitor reverses past the threshold by what it ramped in that delay (design notes, Model).

| Parameter | Meaning |
|---|---|
| I1_BASE, I1_BIT0 to I1_BIT5 | integrator current into C at code 0, and the current of each trim bit, A |
| I1_ASYMMETRY | (source - sink) / mean of the integrator current |
| I2, R | Schmitt current into the timing resistor, A, and the resistor, Ohm |
| C | the whole vc node, timing_c with the wiring and device capacitance on it, F |
| TD_UPPER, TD_LOWER | fixed part of the loop delay from a threshold crossing to the reversal, s |
| OVERDRIVE_UPPER, OVERDRIVE_LOWER | overdrive past each threshold that the comparator needs, V; the ramp takes OVERDRIVE C / I1 to build it |
| OFFSET | midpoint of both thresholds against VMID, V |
| FM_RATIO | integrator current added for each ampere into IFM while FM is high |

The model bench (`make model`, and the rows model_agreement and fm_model in sign-off) fits every parameter at the
run's corner from block benches on the configured netlists, FM_RATIO from bias_dac and fm_input as the trim bits
are fitted, and runs the model in Icarus. One stepped transient of the transistor macro holds codes 0, 16, 32, 48
and 63 with FM low, then code 32 with FM high at 1 and 10 uA into IFM (design review R19). model_agreement reads
the worst difference over the five codes and fm_model over the two FM points. The bench then runs the trim search
on its own fit, and writes model_codes.csv and model_fm.csv, the model's frequency against the code and against
IFM, for the datasheet.

## Trim search

rtl/trim_search.sv is the production trim search. The tester runs it against its 10 MHz reference with the
macro's CLK on osc, and fuses the code into TRIM[5:0] when done rises with error low.

| Port | Direction | Function |
|---|---|---|
| clk | input | tester reference, 10 MHz |
| rst_n | input | asynchronous reset, released through a two-flop synchroniser |
| start | input | starts a search from IDLE |
| osc | input | the macro's CLK, synchronised by two flops |
| target[15:0] | input | rising CLK edges expected in a window, 1024 for 1.25 MHz |
| trim[5:0] | output | drives TRIM during the search, and holds the chosen code after it |
| busy | output | high during a search |
| done | output | rises at the end of a search |
| error | output | the search found no code to fuse |
| count[15:0] | output | window count of the chosen code |

Each window counts rising edges of osc over 8192 reference cycles, after 128 cycles in which the new code
settles (design notes, Trim search settling). Bits are set from 5 to 0 by successive approximation, a bit being
kept while the count stays at or below the target, and the chosen code is then compared with the next code up
and the nearer kept. error is raised for a window that counts no edge, code 63 still below the target, code 0
still above it, or a final miss of more than 12 counts.

## Layout

Every block is drawn from the kit's PCells by its own klayout.db script, and the scripts share layout/draw.py.
layout/aboard_tick.py reads the blocks' GDS, places them and joins them by a table of straight routes, each a net,
a width and its points on named metals, with every port on Metal3 at the macro's edge. Each block is signed off on
its own, osc_core in signoff/osc_core.toml and the others in signoff/blocks.toml, each with DRC in the kit's
KLayout deck, LVS in netgen, extraction and one row on that block alone. signoff/macro.toml does the same for the
whole macro against cells/aboard_tick.spice and adds the check of its LEF abstract.

| Cell | Script | Drawing | Matching |
|---|---|---|---|
| osc_core | layout/osc_core.py, layout/dvccta.py | the DVCCTA cell twice, the state buffer, the rail stage and the output inverters (design notes, Drawn core) | the integrator's and the Schmitt's PMOS source arrays, NMOS sink arrays and transconductance reference mirrors common-centroid with dummies, a substrate guard ring round each DVCCTA |
| bias_dac | layout/bias_dac.py | one array of single-finger PMOS sources in 36 rows, six cascode rows and one NMOS row (design notes, Drawn DAC) | every trim bit on the array's centre, the base, reference, I2 and DVCC bias units interleaved about it, a ring of dummy sites |
| fm_input | layout/fm_input.py | one NMOS row and one PMOS row in the DVCCTA's style (design notes, Drawn FM mirror, R and C) | input and copy units, reference and source units, each pair on one centroid, dummies at the row ends |
| timing_r | layout/timing.py | four straight rppd segments and the rhigh head, every body in one orientation | an rppd dummy at each side |
| timing_c | layout/timing.py | a 2 by 2 array of the four 2.5 pF cap_cmim units | bottom plates (Metal5) on VMID, top plates on vc |
| level_up, level_down | layout/level_up.py, layout/level_down.py on the row frame of layout/level_row.py | cells of one height that abut in a row, with vss, vddl and vdd rails and their own wells (design notes, Drawn level shifters and decoupling) | none |
| decap_vdd, decap_vddl, decap_vmid | layout/decap.py | the MOS capacitors of the top schematic, gate on the supply | none |
| aboard_tick | layout/aboard_tick.py | the core at the bottom, R in the channel at its left, C, fm_input, the shifter row and the decoupling in a band over it, the DAC on top (design notes, Drawn top and abstract) | i1 and i2 side by side from the DAC to the core between VSS shields |

![Drawn aboard_tick](doc/aboard_tick_layout.png)

![Drawn bias_dac](doc/bias_dac_layout.png)

Every bench that holds a drawn cell simulates Magic's extraction of it (capacitance only) with parallel fingers
folded: tools/merge_extracted.py joins devices that share model, size, gate, bulk and the pair of drain and
source nets into one device with as many fingers, drops shorted dummies, and keeps every capacitor and the kit's
resistors and MIM capacitors as they were extracted (`make merged`). signoff takes each netlist through its
`extracted` key, matches it against the schematic and checks that it holds at least half of Magic's capacitance.
The whole macro extracts to 1578 transistors, which fold into 237, and a bench that holds the top simulates that
netlist. Each group's source and cascode node of the DAC is joined in metal, so the 1209 transistors that Magic
extracts from it fold into the schematic's 43 (design review R24).

| Cell | Area | DRC, the kit's KLayout deck | LVS in netgen | LU.b, N+ to a substrate tie (at most 20 um) | Space beside wide Metal1 to Metal5 and TopMetal2 lines | Wiring extracted |
|---|---|---|---|---|---|---|
| osc_core | 41307 um2 (262 by 157.66 um) | no violation | 103 devices and 14 ports match | 9.65 um | no violation | 1798 fF |
| bias_dac | 42108 um2 (305.82 by 137.69 um) | no violation | 43 devices and 19 ports match | 2.60 um | no violation | 9344 fF |
| fm_input | 1941 um2 (76.98 by 25.22 um) | no violation | 10 devices and 6 ports match | 4.60 um | no violation | 75 fF |
| timing_r | 535 um2 | no violation | 5 devices and 3 ports match | no N+ | no violation | 29 fF |
| timing_c | 7395 um2 (87.2 by 84.8 um) | no violation | 4 devices and 2 ports match | no diffusion (passive) | no violation | 95 fF |
| level_up | 212 um2 (13.5 by 15.7 um) | no violation | 10 devices and 6 ports match | 2.70 um | no violation | 17 fF |
| level_down | 166 um2 (10.6 by 15.7 um) | no violation | 8 devices and 5 ports match | 2.20 um | no violation | 11 fF |
| decap_vdd, decap_vddl, decap_vmid | 520, 163 and 2760 um2 | in the macro | in the macro | 10.70, 5.70 and 10.70 um | no violation | in the macro |
| aboard_tick | 122559 um2 (LEF 311.42 by 395.55 um) | no violation | 246 devices and 14 ports match | 10.70 um | no violation | 12234 fF |

DRC, LVS and the wiring come from `signoff run` on signoff/osc_core.toml, signoff/blocks.toml and
signoff/macro.toml, and LU.b and the wide-metal spaces from `make rules`, all in `.ci/run` on a clean clone of
commit 2507730. The decoupling cells have no schematic of their own and are checked inside the macro. The LEF
check found 14 pins, the size 311.42 by 395.55 um and no metal outside a pin or an obstruction. The rows on the
drawn blocks alone, each at tt:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| core_duty (signoff/osc_core.toml) | 47 to 53 % | 50.10 to 50.55 %, every corner | osc_core alone at its nominal bias currents |
| array_step | at most 1.0 % | 0.952 % | dac bench on the extracted DAC alone |
| mirror_ratio | 0.245 to 0.255 | 0.2515 | fm_mirror bench, 10 uA into the extracted fm_input, i1 into the core's ta diode |
| resistance | 28260 to 29410 Ohm (the first schematic's 28836 Ohm within 2 %) | 29092 Ohm | rc bench (benches/fit_rc.sp), 10 uA from mid-rail |
| capacitance | 9.81 to 10.21 pF (the schematic's 10.01 pF within 2 %) | 10.047 pF | rc bench, admittance at 1 MHz |
| up_delay | at most 8 ns | 3.56 ns | levels bench on the extracted level_up |
| down_skew | within 0.5 ns | 0.065 ns | levels bench on the extracted level_down |
| macro_frequency (signoff/macro.toml) | 1.2709 to 1.2940 MHz | 1.2809 MHz | osc bench on the whole extracted macro, code 32 |

The layout faults are caught by LVS: fault_layout (a source_tail unit of the integrator's source array drawn as a
source_out unit), fault_layout_dac (one unit of bit 2 typed as bit 3 in the DAC's pattern, so bit 2 draws 6
fingers and bit 3 18) and fault_layout_macro (i1 and i2 crossed in the top's bias line table). The macro is
0.1226 mm2 by its drawn box, against the plan's budget of about 0.125 mm2.

The macro's abstract for a chip's own flow is built from the GDS and the port table by `make abstract`:
build/lef/aboard_tick.lef (MACRO aboard_tick, CLASS BLOCK, the kit's layer names, every metal an obstruction
except the pins) and build/verilog/aboard_tick.v, a black-box module with the supplies as inout ports, which
Yosys reads in the same step.

| Pin | Edge | Metal | LEF direction and use |
|---|---|---|---|
| vdd, vss | left | Metal3, 1 um | inout, power and ground |
| vmid, ibias, ifm | left | Metal3, 0.2 um | input, analog |
| trim5 to trim0, fm | right | Metal3, 0.2 um, 0.6 um pitch | input, signal |
| clk | right | Metal3, 0.2 um | output, signal |
| vddl | right | Metal3, 0.6 um | inout, power |

## Set-up

The project needs these tools of the machine, which no package registry serves: `signoff` (the sign-off
command; its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45 with the OSDI models of
the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), a Python interpreter with KLayout's `klayout` module as
`$PYTHON_EXE` (default /opt/eda/bin/python3) for the layout scripts, Icarus Verilog 13 for the model and the trim
search, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow) for the flow, GNU
make and Python 3 with its standard library alone. `make datasheet` plots with Debian's python3-matplotlib for
/usr/bin/python3, which it installs when it is missing. On a fresh machine of this kind, two commands do all the
set-up and work:

    make signoff      # the main job: draws the cells, folds their extractions, then signoff run on each configuration
    make test         # the project's own tests

`.ci/run` installs the Debian packages it uses, runs `make test`, draws the cells and the top (`make gds`), folds
their extractions and the whole macro's and builds the abstract (`make merged abstract`), measures the latch-up
ties and wide-metal spaces (`make rules`), runs `signoff run` on each configuration, and prints signoff/pending,
the run's time and its CPU time.

## Commands

| Command | Does |
|---|---|
| `make tb CORNER=ss TEMP=125 TRIM=32 IFM=10e-6 FM=1` | the whole macro in ngspice; prints frequency, duty cycle, supply current and clock swing, and fails only where one is missing (TEMP, IFM and FM may be left out) |
| `make span` | codes 0 and 63 at ss and ff |
| `make span-mc` | code 63 at ss and code 0 at ff, 30 fixed-seed mismatch samples each |
| `make vmid` | mid code at tt with VMID through 200 Ohm and through 1 Ohm |
| `make rtc` | the timing resistor alone at tt, ss and ff over -40, 27 and 125 C |
| `make dvccta`, `make stab` | the DVCCTA comparator bench and the X-loop stability bench at every corner |
| `make crossings` | the dac, dvccta, levels, rtc, osc, startup, stab and FM benches at the six crossings of benches/crossings.toml, outside CI |
| `make mc` | the duty cycle with 200 fixed-seed mismatch samples at codes 0 and 63 |
| `make gds` | draws every block, the decoupling cells and the top into build/gds/CELL.gds |
| `make merged` | extracts each drawn block and the whole macro and folds their parallel fingers into build/merged/CELL.spice, the netlist that every bench holding that cell simulates |
| `make abstract` | the macro's LEF abstract (build/lef/aboard_tick.lef) and black-box Verilog (build/verilog/aboard_tick.v), from the top's GDS and its port table |
| `make rules` | measures LU.b and the wide-metal spaces on each drawn cell and on the top with tools/layout_rules.py |
| `make layout` | `make rules`, then `signoff run` on signoff/osc_core.toml, signoff/blocks.toml and signoff/macro.toml (DRC, LVS in netgen, extraction, the LEF, each block's and the macro's own rows and the layout faults) |
| `make pictures` | the pictures of the drawn cells and the macro in doc/ |
| `make model` | fits the model at tt, ss and ff, compares it with the transistor macro at codes 0, 16, 32, 48 and 63 and at two FM points, and runs the trim search on each fit |
| `make fm` | the FM benches (fm_static, fm_sweep, fm_step) at tt, ss and ff |
| `make trim` | fits the model at tt, runs the trim search on it in Icarus, simulates the transistor macro at the chosen code, and writes the code to build/trim/code |
| `make code-step` | the macro at tt, ss and ff while its code changes twice, every period printed |
| `make logic` | the trim search's bench cases and reset test in Icarus |
| `make flow` | the trim search through the stock OpenROAD flow, with its slack at the slow and fast corners and its violations |
| `make datasheet` | doc/datasheet.rst and its plots, from the sign-off runs left in build/signoff and two drift points of its own |
| `make test` | unit tests of the project's own measurement code, netlist rules, layout rule script, model and datasheet reader |
| `make signoff` | draws the cells and folds their extractions, then `signoff run` on each configuration |

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the test that covers it.
- doc/design_notes.rst: each design failure met, with its cause and fix.
- doc/datasheet.rst: the macro's datasheet, generated by `make datasheet` from a sign-off run that it names.
