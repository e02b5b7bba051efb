* Shared fixture of the whole-converter decks: supplies, references, clock and the converter
.include $ROOT/benches/levels.inc

* Every sequencer output reaches its driver this long after the clock edge that launched it: the
* routed sequencer's budget, clock tree included, which the flow's constraints hold it to
.param seq_delay = 2.5n

* sequencer supply
vddd vddd 0 pwl(0 {vddd*supply_start} {supply_ramp} {vddd})
vssd vssd 0 0

* 100 MHz clock through 50 ohm, rising edges crossing half supply at 5 ns + n x 10 ns, 100 ps
* from 10% to 90%. A pulse source, because its breakpoints put time points on every comparator
* evaluation. A breakpoint-free tanh clock was 20% faster but let the time step run across
* comp1's evaluation, and the trim search then followed integration error.
vclk clks 0 pulse(0 {vdd} {5n - 62.5p} 125p 125p {5n - 125p} 10n)
rclk clks clk 50

* KLU and device bypass, with the 5 ns maximum step of the decks, took 29% off a 600 ns window
.option klu bypass=1

* control inputs through 1 kohm, static apart from RST_N
vrst rsts 0 pwl(0 0 {trst} 0 {trst + 0.2n} {vddd})
rrst rsts rst_n 1k
vcal cals 0 0
rcal cals cal_start 1k
vtl tls 0 0
rtl tls trim_load 1k
vti tis 0 0
rti0 tis ti0 1k
rti1 tis ti1 1k
rti2 tis ti2 1k
rti3 tis ti3 1k
rti4 tis ti4 1k
rti5 tis ti5 1k
rti6 tis ti6 1k
rti7 tis ti7 1k
rti8 tis ti8 1k
rti9 tis ti9 1k
rti10 tis ti10 1k
rti11 tis ti11 1k

* input through 50 ohm per side
rinp inps inp 50
rinn inns inn 50

xadc vdda vssa vddd vssd inp inn vrefp1 vrefn1 vrefp2 vrefn2 vcm clk rst_n cal_start trim_load
+ ti11 ti10 ti9 ti8 ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ st11 st10 st9 st8 st7 st6 st5 st4 st3 st2 st1 st0 trim_flag motnull_adc

* output code as a voltage, 1 V per code, for the measurements only
bcode code 0 v = (v(dout9) > {vddd/2})*512 + (v(dout8) > {vddd/2})*256 + (v(dout7) > {vddd/2})*128
+ + (v(dout6) > {vddd/2})*64 + (v(dout5) > {vddd/2})*32 + (v(dout4) > {vddd/2})*16 + (v(dout3) > {vddd/2})*8
+ + (v(dout2) > {vddd/2})*4 + (v(dout1) > {vddd/2})*2 + (v(dout0) > {vddd/2})
