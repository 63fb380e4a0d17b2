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
eee6faf with an empty HOME (the sign-off run; the run of commit 18ca139 gave the same figures), unless the table names another run. Every bench that holds
osc_core, bias_dac, fm_input, timing_r or timing_c simulates the folded extraction of that drawn cell (Layout,
below), beside the schematics of the level shifters and the kit's netlist of the clock buffer, which are not
drawn, so signoff's own tables mark such rows "met on the schematic". The last column gives the same row in the
previous sign-off run (commit 0044fb0), where osc_core alone was extracted.

| Row | Limit | Figure | Where | Commit 0044fb0 |
|---|---|---|---|---|
| freq_mid_typ | 1.1875 to 1.3125 MHz | 1.2825 MHz | tt, code 32 | 1.2863 MHz |
| span_code63 | at least 1.25 MHz | 1.2807 MHz worst (ss) | every corner, code 63 | 1.2842 MHz |
| span_code0 | at most 1.25 MHz | 1.2215 MHz worst (ff) | every corner, code 0 | 1.2255 MHz |
| drift | at most 2.0 % | 1.42 % worst (ss, 125 C, 3.0 V) | -40 and 125 C, 3.0 and 3.6 V, every corner | 1.43 % |
| drift_temp (stretch) | at most 1.0 % | 1.10 % worst (ff, 125 C), missed | -40 and 125 C, 3.3 V, every corner | 1.11 % |
| duty | 47 to 53 % | 49.57 to 50.43 % (code 0), 49.83 to 50.56 % (code 63) | mean and 3 sigma bounds of 30 samples, tt | 49.71 to 50.45 %, 49.86 to 50.62 % |
| startup | at most 3 periods | 0.85 periods worst (ss) | 10 us supply ramp, every corner | 0.77 periods |
| supply_current | at most 0.7 mA | 0.421 mA | tt, code 32 | 0.421 mA |
| swing | at least 90 % | 99.998 % worst | every corner | 99.998 % |
| stability | at least 45 deg | 180 deg (no crossover) | X loop broken at the X outputs on osc_core, VMID through 200 Ohm and 1 kOhm, code 32 with FM low and code 63 with FM high at 10 uA, every corner | 180 deg |
| x_loop_peak (design review R13) | at most -6 dB | -12.5 dB tt, -8.7 dB ss, -17.1 dB ff | same static points and bias states | -12.5, -8.8, -17.1 dB |
| jitter (stretch) | at most 200 ps | 353 ps tt, 472 ps ss, 376 ps ff, missed | every corner | 376 ps tt, 354 ps ff, none at ss |
| model_agreement | at most 1 % | 0.030 % tt, 0.013 % ss, 0.034 % ff | model against transistors, codes 0, 16, 32, 48 and 63, every corner | 0.029, 0.011, 0.034 % |
| trim_typ | at most 1.5 % | 0.182 % (code 28, 1.2477 MHz) | tt, code chosen by the trim search on the model fitted at tt | 0.115 % (code 28) |
| trim_miss (design review R17) | at most 12 counts | 2 tt (code 28), 2 ss (code 59), 3 ff (code 3) | trim search on the model fitted at each corner | 1, 1, 3 |
| trim_error_flag (design review R17) | 0 | 0 | same | 0 |
| dac_step | at most 1.0 % | 0.953 % worst (ff) | every corner, all 64 codes | 0.953 % |
| dac_monotonic | at least 0 % | 0.598 % worst (ss) | every corner, all 64 codes | 0.598 % |
| dac_step_mismatch, dac_monotonic_mismatch (second review, DAC matching) | at most 1.0 %, at least 0 % | 0.964 % (sample 36), 0.589 % (sample 3) | 200 samples, tt | 0.962 %, 0.590 % |
| core_duty (signoff/osc_core.toml) | 47 to 53 % | 50.07 to 50.58 % | osc_core alone at its nominal bias, every corner | 50.07 to 50.58 % |
| core_area (stretch) | none | 42355 um2 | drawn core | 42355 um2 |

f fell by 0.27 to 0.33 % at the span ends and at mid code, because C gained 0.33 % in its extraction, inside the
+0.6 to -1.2 % that design review R25 allows the drawn macro. trim_typ follows that move at the same code.
startup rose by 0.29 periods at tt, because the DAC's extracted bias lines settle later after power-up. The
jitter estimate moved by 6 % at tt and ff without a traced cause, and at ss it now gives a figure, from operating
points that ngspice's transient fallback found. The mismatch rows of the DAC draw other samples, because the
folded netlist lists its devices in another order. Every other row moved by less than 0.5 % (design notes, Macro
on the drawn blocks).

The planted faults are caught in the sign-off run. fault_circuit (no I1 into the integrator) is caught by the
startup row. fault_circuit_model (one unit of bit 4 drawn and netlisted as a unit of bit 5, in the DAC's layout
and schematic alike) is caught by the dac_step row at 2.220 to 2.224 %. fault_fm (the two outputs of the FM level
shifter crossed onto fm_input's select and dump pins in the top level) is caught by the fm_off row at 13.54 to
14.11 %. fault_logic (the trim search's nearer-code comparison reversed) is caught by the logic_bench row.
fault_layout and fault_layout_dac are caught by LVS (Layout, below).

`.ci/run` on that clean clone took 1680 s on 8 cores, within the 30 minute aim. The spec check of
signoff/aboard_tick.toml took 1483 s and its faults 119 s. Summed over the runs of each bench, the drift bench took
55.6 minutes, osc 53.3, dvccta 19.5, dac 19.2, stab 12.9, model 6.3, fm_sweep 5.3, fm_step 4.4, the flow 3.4,
levels 2.9, fm_static 2.8, jitter 2.6 and startup 2.3, 192.8 minutes in all (wall time of each run folder, one
thread a run, 8 runs at a time; the run's user CPU was not measured). signoff/blocks.toml and
signoff/osc_core.toml took under a minute each. The previous sign-off run (commit 0044fb0) took 1742 s. One osc
transient at tt, code 32, with all five drawn cells folded took 56.5 s of user CPU (osc bench, commit 18ca139),
against 44.7 s with the core alone extracted. Worst means worst over the corners and conditions of the row.

aboard_tick's verdict is SIGNOFF OPEN: every row is met but fm_step, which stands in signoff/pending after three
recorded designs (FM input mode, below), beside the two stretch rows drift_temp and jitter. The configurations of
the drawn cells, signoff/osc_core.toml and signoff/blocks.toml, give SIGNOFF PASS. Only SIGNOFF PASS is signed
off.

These rows hold blocks that are simulated as schematics alone, as before:

| Row | Limit | Figure | Where |
|---|---|---|---|
| x_current, z_current (design review R3) | at most 30 uA | 3.18 uA (ff), 19.68 uA (ss) worst | DVCCTA schematic alone, integrator at 16 and 23 uA, every corner |
| om_swing (design review R28) | at most 0.3 % | 0.058 % worst (ss, 23 uA) | change of the O- current over VMID plus or minus 0.45 V, DVCCTA schematic alone, 16 and 23 uA, every corner |
| ta_mean_integrator, ta_mean_schmitt (second review, mirror matching) | within 1.2 % | 0.618 %, 0.793 % (mean plus 3 sigma) | DVCCTA schematic alone, 30 samples |
| ta_source_sink | within 6 % | -1.00 % worst bound | DVCCTA schematic alone, 30 samples |
| level_up_function | 1 | 1 | every corner |
| level_down_skew | within 1 ns | 0.292 ns worst | every corner |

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
cells/aboard_tick.spice. IFM sits at an NMOS diode voltage whether FM is high or low. A source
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
eee6faf, with fm_input extracted. IFM is the metered pin current, which includes the 0.23 to 0.31 uA that the bench source's 10 MOhm shunt
adds, so the points "1 uA" and "10 uA" lie at about 1.27 and 10.25 uA (design notes, FM benches and model).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| fm_linearity | at most 1 % of the full-scale deviation | 0.367 % | 0.328 % | 0.413 % | fm_sweep, five currents from 1 to 10 uA |
| fm_sensitivity | 15.57 to 19.03 kHz/uA at tt | 17.33 kHz/uA | 14.62 (printed) | 20.46 (printed) | fm_sweep, slope through 1 and 10 uA |
| fm_zero | within 0.05 % | 0.0064 % | 0.0050 % | 0.0089 % | fm_static, FM high with IFM open against FM low |
| fm_off | within 0.05 % | -0.0033 % | -0.0019 % | -0.0049 % | fm_static, FM low, 10 uA against IFM open |
| fm_step | within 1 % | -2.20 %, missed | -1.02 %, missed | -4.97 %, missed | fm_step, 1 to 10 uA and back at 1/8, 3/8, 5/8 and 7/8 of the period |
| fm_edge | at most 1 % | 0.079 % | 0.152 % | 0.439 % | fm_sweep, FM edges both ways at 10 uA, four phases |
| fm_duty | 47 to 53 % | 50.23 % | 50.00 % | 50.53 % | fm_sweep, FM high at 10 uA |
| fm_model | within 1 % | 0.014 % | 0.010 % | 0.051 % | model bench, FM high at 1 and 10 uA |

fm_step misses at every corner; at ss it read -0.99 % before fm_input and the DAC were extracted (commit 0044fb0). The integrator follows a step of I1 through its input diode and the large mirrors
behind it with about 100 ns of lag, so a step that lands just before a period begins moves that whole period. An
ideal current step into i1 already leaves 2.6 % at tt and 4.6 % at ff. A lead capacitor of 1.4 pF from IFM to
the mirror output cut the excess of a step from 22.3 to 12.2 ns upward and from 31.0 to 22.5 ns downward at tt,
and was not kept (design notes, FM step response). The row needs a
faster integrator bias path in the drawn core and stands in signoff/pending. Steps at 1/8 and 3/8 of the period
stay within 0.36 % at every corner, and at 5/8 of the period ff reads -1.49 %.

## Feedback loops

| Loop | Path | Shown by |
|---|---|---|
| X loop | X outputs into VMID, back through the X sense, reference and Y inputs of both DVCCTAs | stab bench, rows stability and x_loop_peak, VMID through 200 Ohm and 1 kOhm |
| O- loop at the integrator's trip point | O- current through C into VMID, the integrator's inputs on VMID, Z and the transconductance pair | stab bench, figures trip_pm_deg and trip_peak_db (printed, held by no row); osc bench with VMID through 1 kOhm |
| relaxation loop | integrator, C, Schmitt, R | osc, startup and jitter benches |
| Schmitt hysteresis | the Schmitt's O- current through R back to its own Y1 | osc and startup benches (rows swing, duty and startup) |
| level_up latch | cross-coupled pair of each trim level shifter | levels bench, row level_up_function |

## Model

model/aboard_tick_model.sv is a timed real-number model of the macro with its ports TRIM[5:0], FM, IFM (a real
input, in A) and CLK. It steps
the capacitor voltage from reversal to reversal, so each half period is C (threshold - vc) / I1 plus the loop
delay, and the capacitor reverses past the threshold by what it ramped in that delay (design notes, Model).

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

Five leaf cells are drawn from the kit's PCells, each by its own klayout.db script sharing layout/draw.py, and
each is signed off on its own: osc_core in signoff/osc_core.toml, and bias_dac, fm_input, timing_r and timing_c
in signoff/blocks.toml, which gives each its DRC, LVS in netgen, extraction and one row on that block alone.

| Cell | Script | Drawing | Matching |
|---|---|---|---|
| osc_core | layout/osc_core.py, layout/dvccta.py | the DVCCTA cell twice, the state buffer, the rail stage and the output inverters (design notes, Drawn core) | the integrator's and the Schmitt's PMOS source arrays, NMOS sink arrays and transconductance reference mirrors common-centroid with dummies, a substrate guard ring round each DVCCTA |
| bias_dac | layout/bias_dac.py | one array of single-finger PMOS sources in 36 rows, six cascode rows and one NMOS row (design notes, Drawn DAC) | every trim bit on the array's centre, the base, reference, I2 and DVCC bias units interleaved about it, a ring of dummy sites |
| fm_input | layout/fm_input.py | one NMOS row and one PMOS row in the DVCCTA's style (design notes, Drawn FM mirror, R and C) | input and copy units, reference and source units, each pair on one centroid, dummies at the row ends |
| timing_r | layout/timing.py | four straight rppd segments and the rhigh head, every body in one orientation | an rppd dummy at each side |
| timing_c | layout/timing.py | a 2 by 2 array of the four 2.5 pF cap_cmim units | bottom plates (Metal5) on VMID, top plates on vc |

Every bench that holds a drawn cell simulates Magic's extraction of it (capacitance only) with parallel fingers
folded: tools/merge_extracted.py joins devices that share model, size, gate, bulk and the pair of drain and
source nets into one device with as many fingers, drops shorted dummies, and keeps every capacitor and the kit's
resistors and MIM capacitors as they were extracted (`make merged`). signoff takes each netlist through its
`extracted` key, matches it against the schematic and checks that it holds at least half of Magic's capacitance.
Each group's source and cascode node of the DAC is joined in metal, so the 1209 transistors that Magic extracts
from it fold into the schematic's 43. One osc transient at tt, code 32, with the drawn DAC took 49.7 s of user
CPU on the folded netlist against 350.7 s on Magic's, at 1.2864 against 1.2865 MHz, and 45.9 s with the DAC's
schematic (design review R24; osc bench, commit 8ee461f). The level shifters and the routes between the blocks
are not drawn, so the top level keeps their estimated wire loads.

![Drawn osc_core](doc/osc_core_layout.png)

![Drawn bias_dac](doc/bias_dac_layout.png)

| Cell | Area | DRC, the kit's KLayout deck | LVS in netgen | LU.b, N+ to a substrate tie (at most 20 um) | Space beside wide Metal1 to Metal5 and TopMetal2 lines | Wiring extracted |
|---|---|---|---|---|---|---|
| osc_core | 42355 um2 (262 by 161.66 um) | no violation | 103 devices and 14 ports match | 9.65 um | no violation | 1863 fF |
| bias_dac | 42108 um2 (305.82 by 137.69 um) | no violation | 43 devices and 19 ports match | 2.60 um | no violation | 9344 fF |
| fm_input | 1941 um2 (76.98 by 25.22 um) | no violation | 10 devices and 6 ports match | 4.60 um | no violation | 75 fF |
| timing_r | 546 um2 (18.16 by 30.08 um) | no violation | 5 devices and 3 ports match | no N+ | no violation | 29 fF |
| timing_c | 7395 um2 (87.2 by 84.8 um) | no violation | 4 devices and 2 ports match | no diffusion (passive) | no violation | 95 fF |

DRC, LVS and the wiring come from `signoff run` on signoff/osc_core.toml and signoff/blocks.toml, and LU.b and
the wide-metal spaces from `make rules`, all in `.ci/run` on a clean clone of commit eee6faf. The rows on the drawn
blocks alone, each at tt:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| core_duty (signoff/osc_core.toml) | 47 to 53 % | 50.07 to 50.58 %, every corner | osc_core alone at its nominal bias currents |
| array_step | at most 1.0 % | 0.952 % | dac bench on the extracted DAC alone |
| mirror_ratio | 0.245 to 0.255 | 0.2515 | fm_mirror bench, 10 uA into the extracted fm_input, i1 into the core's ta diode |
| resistance | 28260 to 29410 Ohm (the schematic's 28836 Ohm within 2 %) | 28836 Ohm | rc bench (benches/fit_rc.sp), 10 uA from mid-rail |
| capacitance | 9.81 to 10.21 pF (the schematic's 10.01 pF within 2 %) | 10.047 pF | rc bench, admittance at 1 MHz |

The layout faults are caught by LVS: fault_layout (a source_tail unit of the integrator's source array drawn as a
source_out unit) and fault_layout_dac (one unit of bit 2 typed as bit 3 in the DAC's pattern, so bit 2 draws 6
fingers and bit 3 18). The DAC is 42108 um2 against the 45000 um2 that the plan gives the DAC and fm_input
together, so the two take 44050 um2, and about 2400 um2 beside the DAC's NMOS row is empty.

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

`.ci/run` installs the Debian packages it uses, runs `make test`, draws the cells (`make gds`) and folds their
extractions (`make merged`), measures their latch-up ties and wide-metal spaces (`make rules`), runs
`signoff run` on each configuration, and prints signoff/pending and the run's time.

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
| `make gds` | draws the five drawn cells into build/gds/CELL.gds |
| `make merged` | extracts each drawn cell and folds its parallel fingers into build/merged/CELL.spice, the netlist that every bench holding that cell simulates |
| `make rules` | measures LU.b and the wide-metal spaces on each drawn cell with tools/layout_rules.py |
| `make layout` | `make rules`, then `signoff run` on signoff/osc_core.toml and signoff/blocks.toml (DRC, LVS in netgen, extraction, each block's own rows and the layout faults), then the osc bench at tt, code 32, on the extracted cells |
| `make pictures` | the pictures of the drawn cells in doc/ |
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
