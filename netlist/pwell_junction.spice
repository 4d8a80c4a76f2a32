* pwell_junction: an isolated p-well's junction to the deep n-well, as its capacitance at the well's bias
* The kit's diode for this junction (sky130_fd_pr__model__parasitic__diode_pw2dn) has rs = 0.9 nohm,
* which ngspice divides by the area in um2. At our wells that leaves a few pohm in series, and double
* precision then puts microamperes of error into the diode's current, so a transient stalls. We take the
* capacitance from the same model's junction parameters instead, with the corner's process terms
* (sw_pw_dnw_cj, sw_func_pw_dnw_cj), at a reverse bias of vdd less V_CN. The well moves about 0.1 V
* around that bias, which changes the value by under 3%.
.subckt pwell_junction well dnw params: area=1 perim=1
.param bias={vdd - 0.6}

* area and sidewall at 27 C
* tc1 and tc2 fit the model's cta, ctp, tpb and tphp from -40 to 85 C within 0.1%. An expression in
* temper would turn the capacitor into a behavioural source, which stalled the transient.
carea well dnw {area * sw_pw_dnw_cj * 1e-12 * (1 - 3 * 0.0016157) * pow(1 + bias / (0.58758 + 3 * 0.0025003), -0.33982)}
+ tc1=6.371e-4 tc2=-3.770e-6
cside well dnw {perim * 3.743e-16 * sw_func_pw_dnw_cj * (1 - 3 * 0.0008) * pow(1 + bias / (0.5348 + 3 * 0.001675), -0.23357)}
+ tc1=2.936e-4 tc2=-1.288e-6
.ends pwell_junction
