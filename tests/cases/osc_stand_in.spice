* stand-in for the macro in the osc deck: a 1.25 MHz clock with 40 % duty, a 10 kOhm load on the supply, and a
* triangle on vc from vmid - 0.30 V to vmid + 0.35 V, with its peaks inside the measured periods
.subckt aboard_tick vdd vss vddl ibias vmid ifm trim5 trim4 trim3 trim2 trim1 trim0 fm clk
vclock clock vss pulse(0 1.2 0 1n 1n 319n 800n)
rclock clock clk 1
rload vdd vss 10k
rbias ibias vss 1k
rfm ifm vss 1k
vtriangle vc vmid pulse(-0.30 0.35 100n 399n 399n 2n 800n)
rvc vc vss 1meg
.ends aboard_tick

.subckt sg13g2_buf_1 X A VDD VSS
rinput A VSS 1meg
rout X VSS 1meg
.ends sg13g2_buf_1
