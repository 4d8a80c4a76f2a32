pledac_logic co-simulation with cal_bypass high

.param vdd=1.8

* The shim lowercases the path and expands no variables, so the deck names the
* .vvp relative to the run folder and .control links it from $ROOT before the
* transient starts, which is when d_cosim opens it.
.model pledac_cosim_model d_cosim(simulation="ivlng" sim_args=["pledac_cosim.vvp"] delay=10p)
.include $ROOT/benches/pledac_logic.spice

* supplies and straps
vdd vdd 0 {vdd}
vss vss 0 0
vbypass cal_bypass 0 {vdd}
vcmp cmp_out 0 0
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})

* clocks through a driver resistance
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clk_src clk 100
vcalclk cal_clk_src 0 pulse(0 {vdd} 7n 100p 100p 39.9n 80n)
rcalclk cal_clk_src cal_clk 100

* code 0x2cd
vcode0 code0 0 {vdd}
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 {vdd}
vcode7 code7 0 {vdd}
vcode8 code8 0 0
vcode9 code9 0 {vdd}

* latch input load on the decoder outputs
cload_therm0 therm0 0 3f
cload_therm1 therm1 0 3f
cload_therm21 therm21 0 3f
cload_bin0 bin0 0 3f
cload_bin3 bin3 0 3f

xlogic clk cal_clk rst_n cal_bypass code0 code1 code2 code3 code4 code5 code6 code7 code8
+ code9 cmp_out therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0
+ bin1 bin2 bin3 bin4 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10
+ trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22
+ trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
+ trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46
+ trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58
+ trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 trim70
+ trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82
+ trim83 trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93 trim94
+ trim95 trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105
+ trim106 trim107 trim108 trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116
+ trim117 trim118 trim119 trim120 trim121 trim122 trim123 cal_sel0 cal_sel1 cal_sel2
+ cal_sel3 cal_sel4 cal_sel5 cal_sel6 cal_sel7 cal_sel8 cal_sel9 cal_sel10 cal_sel11
+ cal_sel12 cal_sel13 cal_sel14 cal_sel15 cal_sel16 cal_sel17 cal_sel18 cal_sel19
+ cal_sel20 cal_sel21 cal_sel22 cal_sel23 cal_sel24 cal_sel25 cal_sel26 cal_sel27
+ cal_sel28 cal_sel29 cal_sel30 ref_sel cmp_clk cal_done vdd vss pledac_logic

.control
set num_threads=1
shell ln -sf "$ROOT/build/rtl/pledac_cosim.vvp" pledac_cosim.vvp
save clk cal_done therm0 therm1 therm21 therm22 bin0 bin1 bin2 bin3 bin4 trim0 trim3 cal_sel0 ref_sel
tran 100p 400n

* every output high for the first nanosecond and low for the next
meas tran trim0_flush_high find v(trim0) at=0.8n
meas tran trim0_flush_low find v(trim0) at=1.9n

* first code, launched by one clk edge
meas tran done_time when v(cal_done)=0.9 rise=1 td=3n
meas tran therm0_time when v(therm0)=0.9 rise=1 td=3n
meas tran therm1_time when v(therm1)=0.9 rise=1 td=3n
meas tran therm21_time when v(therm21)=0.9 rise=1 td=3n
meas tran bin0_time when v(bin0)=0.9 rise=1 td=3n
meas tran bin3_time when v(bin3)=0.9 rise=1 td=3n
meas tran therm0_rise trig v(therm0) val=0.18 rise=1 td=3n targ v(therm0) val=1.62 rise=1 td=3n

* levels at the end
meas tran therm21_end find v(therm21) at=390n
meas tran therm22_end find v(therm22) at=390n
meas tran bin0_end find v(bin0) at=390n
meas tran bin1_end find v(bin1) at=390n
meas tran bin2_end find v(bin2) at=390n
meas tran bin3_end find v(bin3) at=390n
meas tran bin4_end find v(bin4) at=390n
meas tran trim0_end find v(trim0) at=390n
meas tran trim3_end find v(trim3) at=390n
meas tran cal_sel0_end find v(cal_sel0) at=390n
meas tran ref_sel_end find v(ref_sel) at=390n

* delays from the clk edge (50% at 1.05 ns + k 5 ns) that launched the code
let edge = 1.05n + 5n * floor((therm0_time - 1.05n) / 5n)
let therm0_delay = therm0_time - edge
let therm1_delay = therm1_time - edge
let therm21_delay = therm21_time - edge
let bin0_delay = bin0_time - edge
let bin3_delay = bin3_time - edge
echo "done_time = $&done_time"
echo "therm0_delay = $&therm0_delay"
echo "therm1_delay = $&therm1_delay"
echo "therm21_delay = $&therm21_delay"
echo "bin0_delay = $&bin0_delay"
echo "bin3_delay = $&bin3_delay"
echo "therm0_rise = $&therm0_rise"
print trim0_flush_high trim0_flush_low therm21_end therm22_end bin0_end bin1_end bin2_end bin3_end bin4_end trim0_end trim3_end cal_sel0_end ref_sel_end
.endc

.end
