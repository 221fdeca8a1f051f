* bench environment of the lonvet benches

* calibration logic from its rtl, pins through sg13g2_buf_2 on vddl
* the deck defines the d_cosim model sar, because only the deck's own text gets $ROOT
.subckt bench_logic vddl vss rst_pin en_pin cal_pin dec vok en
+ code0 code1 code2 code3 code4 code5 sel_cal fb_open div_en strobe ready
xbrst rst rst_pin vddl vss sg13g2_buf_2
xben en en_pin vddl vss sg13g2_buf_2
xbcal cal cal_pin vddl vss sg13g2_buf_2

* half of vddl is the threshold, so ss_cold's 1.08 V still reads cleanly
ain [rst en cal dec vok] [d_rst d_en d_cal d_dec d_vok] to_logic
.model to_logic adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=100p fall_delay=100p

* 10 MHz clock with 1.2 ns edges, rising at 50 ns, straight into the logic's
* bridge. clk reaches no analog node, and the breakpoints of a pulse source or
* the edges of a pin buffer would set the time step of the whole run. The
* bridge sees each edge at the first time point past it, so an edge can land up
* to one time step late.
bclock clock vss v = {vddl}/2*(1 + tanh(40*sin(2*pi*10e6*(time - 50n))))
aclock [clock] [d_clk] to_logic

* d_cosim maps a vector most significant bit first
asar [d_vok d_dec d_cal d_en d_rst d_clk]
+ [d_spare d_ready d_strobe d_div_en d_fb_open d_sel_cal d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sar

aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_sel_cal d_fb_open d_div_en d_strobe d_ready]
+ [l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_sel_cal l_fb_open l_div_en l_strobe l_ready] to_pins
.model to_pins dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=200p t_fall=200p

xb0 code0 l_code0 vddl vss sg13g2_buf_2
xb1 code1 l_code1 vddl vss sg13g2_buf_2
xb2 code2 l_code2 vddl vss sg13g2_buf_2
xb3 code3 l_code3 vddl vss sg13g2_buf_2
xb4 code4 l_code4 vddl vss sg13g2_buf_2
xb5 code5 l_code5 vddl vss sg13g2_buf_2
xbs sel_cal l_sel_cal vddl vss sg13g2_buf_2
xbf fb_open l_fb_open vddl vss sg13g2_buf_2
xbd div_en l_div_en vddl vss sg13g2_buf_2
xbt strobe l_strobe vddl vss sg13g2_buf_2
xbr ready l_ready vddl vss sg13g2_buf_2
.ends

* code held by fixed levels through the same buffers
.subckt bench_code vddl vss code0 code1 code2 code3 code4 code5 value=32
vc0 l0 vss {vddl*(floor(value/1)-2*floor(value/2))}
vc1 l1 vss {vddl*(floor(value/2)-2*floor(value/4))}
vc2 l2 vss {vddl*(floor(value/4)-2*floor(value/8))}
vc3 l3 vss {vddl*(floor(value/8)-2*floor(value/16))}
vc4 l4 vss {vddl*(floor(value/16)-2*floor(value/32))}
vc5 l5 vss {vddl*(floor(value/32)-2*floor(value/64))}
xb0 code0 l0 vddl vss sg13g2_buf_2
xb1 code1 l1 vddl vss sg13g2_buf_2
xb2 code2 l2 vddl vss sg13g2_buf_2
xb3 code3 l3 vddl vss sg13g2_buf_2
xb4 code4 l4 vddl vss sg13g2_buf_2
xb5 code5 l5 vddl vss sg13g2_buf_2
.ends

* output load
.subckt bench_load out vss
cl out vss 5p
rl out vss 20k
.ends

* aggressor bank: sixteen inv_16 with 0.5 pF each, driven by two buf_16
.subckt bench_aggressor drive vddg agnd
xd1 gate drive vddg agnd sg13g2_buf_16
xd2 gate drive vddg agnd sg13g2_buf_16
xa1 y1 gate vddg agnd sg13g2_inv_16
xa2 y2 gate vddg agnd sg13g2_inv_16
xa3 y3 gate vddg agnd sg13g2_inv_16
xa4 y4 gate vddg agnd sg13g2_inv_16
xa5 y5 gate vddg agnd sg13g2_inv_16
xa6 y6 gate vddg agnd sg13g2_inv_16
xa7 y7 gate vddg agnd sg13g2_inv_16
xa8 y8 gate vddg agnd sg13g2_inv_16
xa9 y9 gate vddg agnd sg13g2_inv_16
xa10 y10 gate vddg agnd sg13g2_inv_16
xa11 y11 gate vddg agnd sg13g2_inv_16
xa12 y12 gate vddg agnd sg13g2_inv_16
xa13 y13 gate vddg agnd sg13g2_inv_16
xa14 y14 gate vddg agnd sg13g2_inv_16
xa15 y15 gate vddg agnd sg13g2_inv_16
xa16 y16 gate vddg agnd sg13g2_inv_16
c1 y1 agnd 0.5p
c2 y2 agnd 0.5p
c3 y3 agnd 0.5p
c4 y4 agnd 0.5p
c5 y5 agnd 0.5p
c6 y6 agnd 0.5p
c7 y7 agnd 0.5p
c8 y8 agnd 0.5p
c9 y9 agnd 0.5p
c10 y10 agnd 0.5p
c11 y11 agnd 0.5p
c12 y12 agnd 0.5p
c13 y13 agnd 0.5p
c14 y14 agnd 0.5p
c15 y15 agnd 0.5p
c16 y16 agnd 0.5p
.ends

* ground return of the aggressor
.subckt bench_ground_return agnd
rret agnd ret 0.5
lret ret 0 5n
.ends

* substrate two-port, Jin, Eo and Shim, section IV
.subckt bench_substrate agnd sub
cox agnd s1 0.3823p
rsub1 s1 0 198.39
rsub12 s1 sub 2526.6
rsub2 sub 0 198.39
.ends
