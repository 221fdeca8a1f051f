.subckt trim_dac vdd vss sub vbn vref en_h enb_h sel_cal_h sel_calb_h c0_h c1_h c2_h c3_h c4_h c5_h c0b_h c1b_h c2b_h c3b_h c4b_h c5b_h trim_a trim_b

* vref forced across the unit resistor
xm1 oa vref tail sub sg13_hv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ long for low offset and low dibl, which sets the supply rejection
xm2 ga vr tail sub sg13_hv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm1
xm3a tail vbn vss sub sg13_hv_nmos w=0.8u l=1u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ 2 uA, two slew ga in about 30 ns
xm3b tail vbn vss sub sg13_hv_nmos w=0.8u l=1u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ same as xm3a
xm4 oa oa vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 2 uA mirror load
xm5 ga oa vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm4
xc1 ga vss cap_cmim w=5e-6 l=5e-6 m=1  $ dominant pole, 7 to 13 % overshoot on a vref step
xm6 pd ga vr sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ follower into the resistor
xr1 vr vss sub rppd w=0.5e-6 l=49.81e-6 m=1 b=4  $ vref over this sets 40 u, sized for a 0.59 mV step at ss_cold

* pmos mirror of 2 uA units
xm7a pd pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 2 uA, long for low clm
xm7b pd pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm7c pd pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm7d pd pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm8a vgu pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm7a, five and xm15 feed the diode bank 12 uA
xm8b vgu pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm8c vgu pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm8d vgu pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm8e vgu pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xm9 dn pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm7a, reference of the sense bank
xm15 gx pd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm7a, reaches the gate line through xm18

* gate line
xd0 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ 60 units on 12 uA give the line a 45 ns time constant
xd1 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd2 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd3 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd4 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd5 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd6 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd7 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd8 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd9 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd10 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd11 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd12 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd13 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd14 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd15 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd16 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd17 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd18 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd19 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd20 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd21 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd22 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd23 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd24 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd25 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd26 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd27 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd28 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd29 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd30 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd31 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd32 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd33 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd34 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd35 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd36 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd37 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd38 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd39 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd40 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd41 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd42 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd43 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd44 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd45 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd46 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd47 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd48 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd49 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd50 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd51 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd52 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd53 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd54 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd55 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd56 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd57 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd58 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xd59 vgu vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xc2 vgu vss cparasitic c=20f  $ long gate line

* booster
* the follower feeds the line 17 times the current by which the sense bank falls
* short of xm9, so it is off near the final gate voltage and the diode bank alone
* sets the unit current. the catch stops dn 0.3 V above vgu when the booster turns
* off, because a fall of dn to vss couples enough charge into the line to hold the
* current 1 % low for 0.2 us
xn0 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ sense unit, eleven against xm9 stop the booster short of the final current
xn1 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn2 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn3 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn4 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn5 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn6 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn7 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn8 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn9 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn10 dn vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xm16 dn dn vgu sub sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ carries the deficit of the sense bank
xm17 vdd dn vgu sub sg13_hv_nmos w=16u l=0.5u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u  $ 16 times xm16, up to 34 uA into the line
xm18 gx gx vgu sub sg13_hv_nmos w=3u l=5u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u  $ sets the catch level about 0.3 V above vgu
xm19 vdd gx dn sub sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ catch, holds dn under the follower threshold

* power-down clamps
xm10 ga enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm11 vgu enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm12 oa en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm13 pd en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm14 dn enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size

* bit 0, 1 u
xs0a trim_a c0_h n0 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ steering, gate at a rail
xs0b trim_b c0b_h n0 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xs0a
xu0_0 n0 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ 0.2 uA unit, 10 um2 for matching

* bit 1, 2 u
xs1a trim_a c1_h n1 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xs0a
xs1b trim_b c1b_h n1 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xs0a
xu1_0 n1 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu1_1 n1 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bit 2, 4 u
xs2a trim_a c2_h n2 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xs0a
xs2b trim_b c2b_h n2 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xs0a
xu2_0 n2 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu2_1 n2 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu2_2 n2 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu2_3 n2 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bit 3, 8 u
xs3a trim_a c3_h n3 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xs0a
xs3b trim_b c3b_h n3 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xs0a
xu3_0 n3 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu3_1 n3 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu3_2 n3 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu3_3 n3 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu3_4 n3 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu3_5 n3 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu3_6 n3 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu3_7 n3 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bit 4, 16 u
xs4a trim_a c4_h n4 sub sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ wider for the larger cells
xs4b trim_b c4b_h n4 sub sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xs4a
xu4_0 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_1 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_2 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_3 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_4 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_5 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_6 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_7 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_8 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_9 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_10 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_11 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_12 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_13 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_14 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4_15 n4 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bit 5, 32 u
xs5a trim_a c5_h n5 sub sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xs4a
xs5b trim_b c5b_h n5 sub sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xs4a
xu5_0 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_1 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_2 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_3 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_4 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_5 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_6 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_7 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_8 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_9 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_10 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_11 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_12 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_13 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_14 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_15 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_16 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_17 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_18 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_19 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_20 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_21 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_22 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_23 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_24 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_25 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_26 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_27 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_28 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_29 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_30 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5_31 n5 vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* half-step cell
xshb trim_b sel_cal_h nh sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xs0a
xshd vdd sel_calb_h nh sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ parks the current on vdd
xuh nh vgu vss sub sg13_hv_nmos w=1u l=10u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xu0_0

* summing node wiring
xc3 trim_a vss cparasitic c=10f  $ summing node route
xc4 trim_b vss cparasitic c=10f  $ same as xc3
.ends trim_dac
