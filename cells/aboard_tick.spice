.include osc_core.spice
.include bias_dac.spice
.include level_up.spice
.include level_down.spice
.include fm_input.spice
.include timing_r.spice
.include timing_c.spice

.subckt aboard_tick vdd vss vddl ibias vmid ifm trim5 trim4 trim3 trim2 trim1 trim0 fm clk

* trim bits into the vdd domain
xup5 trim5 t5 t5b vddl vdd vss level_up
xup4 trim4 t4 t4b vddl vdd vss level_up
xup3 trim3 t3 t3b vddl vdd vss level_up
xup2 trim2 t2 t2b vddl vdd vss level_up
xup1 trim1 t1 t1b vddl vdd vss level_up
xup0 trim0 t0 t0b vddl vdd vss level_up
xup_fm fm fm_select fm_dump vddl vdd vss level_up

* bias and trim dac
xbias ibias t5 t5b t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b i1 i2 ib1 ib2 vdd vss bias_dac

* fm current, added to i1 while fm is high
xfm ifm fm_select fm_dump i1 vdd vss fm_input

* oscillator core with its timing r and c, both returned to vmid
* each x output and x sense input joins vmid here, so that the x loop can still be broken on the drawn core
xcore vc vr q i1 i2 ib1 ib2 vmid vmid vmid vmid vmid vdd vss osc_core
xr vr vmid vss timing_r
xc vc vmid timing_c

* clock out
xdown q clk vddl vdd vss level_down

* supply decoupling, so that crowbar spikes of the clock path do not ride on the 1 ohm pin resistance
xdecap vss vdd vss vss sg13_hv_nmos w=40u l=10u ng=4 $ 1.8 pF of thick gate oxide at 3.3 V
xdecap_logic vss vddl vss vss sg13_lv_nmos w=20u l=5u ng=4 $ 1.3 pF, thin oxide, sees 1.32 V at most
* vmid decoupling: the x currents, i1 and i2 reverse at every flip, and this slows the step they make on the vmid source
xdecap_mid vss vmid vss vss sg13_hv_nmos w=200u l=11u ng=20 $ 9.5 pF at 1.65 V, tt

.ends aboard_tick
