.subckt bias vdd vss sub en_h enb_h vbn vbp vcn vcp vok_h vref

* constant-gm loop
xm1 vbn vbn vss sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ vbn diode, 10 uA
xm2a vbp vbn ns sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ four units give k = 4
xm2b vbp vbn ns sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm2a
xm2c vbp vbn ns sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm2a
xm2d vbp vbn ns sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm2a
xr1 ns vss sub rppd w=2e-6 l=86e-6 m=1 b=0  $ sets 10 uA
xm3 vbn vbp vdd vdd sg13_hv_pmos w=12u l=1u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  $ 10 uA mirror
xm4 vbp vbp vdd vdd sg13_hv_pmos w=12u l=1u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  $ vbp diode, 10 uA

* cascode lines
xm5 vcn vbp vdd vdd sg13_hv_pmos w=12u l=1u ng=1 as=3.6p ad=3.6p ps=24.6u pd=24.6u  $ 10 uA into vcn
xm6 vcn vcn vss sub sg13_hv_nmos w=0.8u l=1u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ vcn diode, 10 uA
xm7 vcp vbn vss sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA out of vcp
xm8 vcp vcp vdd vdd sg13_hv_pmos w=2.4u l=1u ng=1 as=0.72p ad=0.72p ps=5.4u pd=5.4u  $ vcp diode, 10 uA

* line decoupling
xc1 vbn vss cap_cmim w=25e-6 l=25e-6 m=1  $ 0.94 pF against gate kick-back
xc2 vcn vss cap_cmim w=25e-6 l=25e-6 m=1  $ same as xc1
xc3 vdd vbp cap_cmim w=25e-6 l=25e-6 m=1  $ same as xc1
xc4 vdd vcp cap_cmim w=25e-6 l=25e-6 m=1  $ same as xc1

* ptat loop. many emitter instances, because each carries its own 10 % area error
* and the rise of vok follows the ptat current
xm10a a1 vbg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ two units give the unit emitters twice the current, 8 uA
xm10b a1 vbg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm10a
xm11 vbg vbg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ vbg diode, 4 uA, long for a low mirror error
xm12a a1 a1 e1 sub sg13_hv_nmos w=40u l=8u ng=1 as=12p ad=12p ps=80.6u pd=80.6u  $ long against dibl, two units, each at the current of xm13
xm12b a1 a1 e1 sub sg13_hv_nmos w=40u l=8u ng=1 as=12p ad=12p ps=80.6u pd=80.6u  $ same as xm12a
xm13 vbg a1 s2 sub sg13_hv_nmos w=40u l=8u ng=1 as=12p ad=12p ps=80.6u pd=80.6u  $ same as xm12a
xr2 s2 e2 sub rppd w=0.5e-6 l=34.65e-6 m=1 b=0  $ vt ln 16 over r gives 4 uA
xq1_0 e1 e1 vss sub npn13G2 nx=1 selft=0  $ sixteen unit emitters, averaging the area error of each
xq1_1 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_2 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_3 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_4 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_5 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_6 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_7 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_8 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_9 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_10 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_11 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_12 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_13 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_14 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq1_15 e1 e1 vss sub npn13G2 nx=1 selft=0  $ same as xq1_0
xq2_0 e2 e2 vss sub npn13G2 nx=8 selft=0  $ sixteen emitters of eight units: area ratio 8, with the current ratio 2 dvbe = vt ln 16
xq2_1 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_2 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_3 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_4 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_5 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_6 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_7 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_8 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_9 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_10 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_11 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_12 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_13 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_14 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0
xq2_15 e2 e2 vss sub npn13G2 nx=8 selft=0  $ same as xq2_0

* reference output
xm14 vref vbg vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm11, 4 uA
xr3 vref e3a sub rppd w=1e-6 l=36e-6 m=1 b=8  $ ptat gain cancels vbe slope, wide for half the resistance at 4 uA
xr3b e3a e3 sub rppd w=0.5e-6 l=23.1e-6 m=1 b=0  $ half of xr2: adds vt ln 4 for the quarter current density of the four emitters
xq3_0 e3 e3 vss sub npn13G2 nx=1 selft=0  $ four unit emitters against the area error, at a quarter of the density each
xq3_1 e3 e3 vss sub npn13G2 nx=1 selft=0  $ same as xq3_0
xq3_2 e3 e3 vss sub npn13G2 nx=1 selft=0  $ same as xq3_0
xq3_3 e3 e3 vss sub npn13G2 nx=1 selft=0  $ same as xq3_0
xc5 vref vss cap_cmim w=10e-6 l=10e-6 m=1  $ quiet input for the dac

* power-down clamps
xm20 vbn enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm21 vcn enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm22 vbp en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm23 vcp en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm24 vbg en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm25 a1 enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm27 e1 enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, holds the emitters at vss in power-down
xm28 e2 enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xm27
xm26 vref enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size

* start-up kick
xm30 vbp start vbn sub sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ opens the main mirror
xm31 vbg start a1 sub sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ opens the ptat mirror

* both loops must carry current in series before the kick ends. the keeper pulls
* the sense node low whenever either loop stops, because with the kick off a dead
* loop and a high sense node are otherwise a second dc state, held only by leakage
xm32 x1 vbp vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u  $ 5 uA from the main loop
xm33 x vbg x1 vdd sg13_hv_pmos w=8u l=8u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ up to 8 uA from the ptat loop, held to 5 uA by xm32
xm34 x start vss sub sg13_hv_nmos w=0.3u l=40u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ 1.6 uA, under the sense current
xm35 x enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clears the sense in power-down
xm29 x en_h vss sub sg13_hv_nmos w=0.3u l=160u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ keeper, 0.5 uA, far under the sense current

* hold the sense node down and start up during a supply ramp with enable high,
* because the mirror capacitances would otherwise lift the sense node and skip the kick
xc6 x vss cap_cmim w=12e-6 l=12e-6 m=1  $ outweighs the mirror coupling
xc7 vdd start cap_cmim w=7e-6 l=7e-6 m=1  $ couples start to the ramp
xm36 start x sn vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ nor of sense and enb_h
xm37 sn enb_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xm36
xm38 start x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm39 start enb_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic

* current check against the ptat loop
xm40 low vbg vdd vdd sg13_hv_pmos w=0.6u l=8u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u  $ 0.6 uA threshold, 0.15 of the ptat current
xm41 low vbn vss sub sg13_hv_nmos w=0.8u l=2u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ 1 uA at full bias
xm42 low en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size

* supply divider
xr10 vdd d1 sub rhigh w=2e-6 l=171e-6 m=1 b=8  $ about 1.1 Mohm, 1.7 uA string, wide for ratio matching
xr11 d1 d0 sub rhigh w=2e-6 l=24.3e-6 m=1 b=0  $ hysteresis step, about 70 mV
xr12 d0 dg sub rhigh w=2e-6 l=102.7e-6 m=1 b=8  $ rise near 2.90 V, wide for ratio matching
xm50 dg en_h vss sub sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ low ron against the string
xm51 d1 vddok d0 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ lowers the trip once high

* supply comparator
xm52 oc1 d0 tail sub sg13_hv_nmos w=16u l=4u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u  $ long for low offset
xm53 oc2 vref tail sub sg13_hv_nmos w=16u l=4u ng=1 as=4.8p ad=4.8p ps=32.6u pd=32.6u  $ same as xm52
xm54 tail vbn vss sub sg13_hv_nmos w=0.8u l=1u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ 2 uA tail
xm55 oc1 oc1 vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 1 uA per side
xm56 oc2 oc1 vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm55
xm57 dip oc2 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ second gain stage
xm58 dip vbn vss sub sg13_hv_nmos w=0.4u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ 1 uA load
xm59 oc1 en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm60 oc2 en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm64 dip x vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ reads low supply until the loops run
xm62 vddok dip vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm63 vddok dip vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic

* vok gate. the logic gates here and in the start-up take their nmos bulk from
* local vss taps, apart from the analog substrate tie, so that their edges do not
* return through the tie
* slow the pull-up to about 1 us, because on a fast supply ramp the comparator
* decides while vref is still settling after the kick and would pass too early
xm82 n69 vss vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ rise delay
xc8 okn vss cap_cmim w=18e-6 l=18e-6 m=1  $ 0.5 pF for the rise delay
xm70 n70 dip n69 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ four in series
xm71 n71 low n70 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm70
xm72 n72 start n71 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm70
xm73 okn enb_h n72 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm70
xm74 okn dip vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm75 okn low vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm76 okn start vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm77 okn enb_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
* schmitt trigger on the slow rise of okn, so that vok switches in one clean edge
xm78 okb okn tn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
xm85 tn okn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
xm86 tn okb vdd vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ sets the rising threshold
xm79 okb okn tp vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ minimum logic
xm87 tp okn vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ minimum logic
xm88 tp okb vss vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ sets the falling threshold
xc9 okb vdd cap_cmim w=5e-6 l=5e-6 m=1  $ 40 fF, a flip of a few ns that the solver can follow; to vdd, so vok stays low on a supply ramp
xm80 vok_h okb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the logic input
xm81 vok_h okb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm80
.ends bias
