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

* ptat loop
xm10 a1 vbg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 2 uA, long for low clm
xm11 vbg vbg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm10
xm12 a1 a1 e1 sub sg13_hv_nmos w=40u l=8u ng=1 as=12p ad=12p ps=80.6u pd=80.6u  $ long against dibl, low offset
xm13 vbg a1 s2 sub sg13_hv_nmos w=40u l=8u ng=1 as=12p ad=12p ps=80.6u pd=80.6u  $ same as xm12
xr2 s2 e2 sub rppd w=0.5e-6 l=52e-6 m=1 b=0  $ dvbe over r gives 2 uA
xq1 e1 e1 vss sub npn13G2 nx=1 selft=0  $ unit emitter
xq2a e2 e2 vss sub npn13G2 nx=1 selft=0  $ eight units for dvbe
xq2b e2 e2 vss sub npn13G2 nx=1 selft=0
xq2c e2 e2 vss sub npn13G2 nx=1 selft=0
xq2d e2 e2 vss sub npn13G2 nx=1 selft=0
xq2e e2 e2 vss sub npn13G2 nx=1 selft=0
xq2f e2 e2 vss sub npn13G2 nx=1 selft=0
xq2g e2 e2 vss sub npn13G2 nx=1 selft=0
xq2h e2 e2 vss sub npn13G2 nx=1 selft=0

* reference output
xm14 vref vbg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm10
xr3 vref e3 sub rppd w=0.5e-6 l=36e-6 m=1 b=8  $ ptat gain cancels vbe slope
xq3 e3 e3 vss sub npn13G2 nx=1 selft=0  $ unit emitter
xc5 vref vss cap_cmim w=10e-6 l=10e-6 m=1  $ quiet input for the dac

* power-down clamps
xm20 vbn enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm21 vcn enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm22 vbp en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm23 vcp en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm24 vbg en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm25 a1 enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm26 vref enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size

* start-up kick
xm30 vbp start vbn sub sg13_hv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ opens the main mirror
xm31 vbg start a1 sub sg13_hv_nmos w=0.5u l=4u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ opens the ptat mirror

* both loops must carry current in series before the kick ends. the keeper pulls
* the sense node low whenever either loop stops, because with the kick off a dead
* loop and a high sense node are otherwise a second dc state, held only by leakage
xm32 x1 vbp vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u  $ 5 uA from the main loop
xm33 x vbg x1 vdd sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ 4 uA from the ptat loop
xm34 x start vss sub sg13_hv_nmos w=0.3u l=40u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ 1.6 uA, under the sense current
xm35 x enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clears the sense in power-down
xm29 x en_h vss sub sg13_hv_nmos w=0.3u l=160u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  $ keeper, 0.5 uA, far under the sense current

* hold the sense node down and start up during a supply ramp with enable high,
* because the mirror capacitances would otherwise lift the sense node and skip the kick
xc6 x vss cap_cmim w=12e-6 l=12e-6 m=1  $ outweighs the mirror coupling
xc7 vdd start cap_cmim w=7e-6 l=7e-6 m=1  $ couples start to the ramp
xm36 start x sn vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ nor of sense and enb_h
xm37 sn enb_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ same as xm36
xm38 start x vss sub sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm39 start enb_h vss sub sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic

* current check against the ptat loop
xm40 low vbg vdd vdd sg13_hv_pmos w=1.2u l=4u ng=1 as=0.36p ad=0.36p ps=3u pd=3u  $ 0.6 uA threshold
xm41 low vbn vss sub sg13_hv_nmos w=0.8u l=2u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ 1 uA at full bias
xm42 low en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size

* supply divider
xr10 vdd d1 sub rhigh w=0.5e-6 l=40e-6 m=1 b=8  $ about 1.1 Mohm, 1.7 uA string
xr11 d1 d0 sub rhigh w=0.5e-6 l=5.7e-6 m=1 b=0  $ hysteresis step, about 50 mV
xr12 d0 dg sub rhigh w=0.5e-6 l=22.63e-6 m=1 b=8  $ rise near 2.90 V at ss_cold
xm50 dg en_h vss sub sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ low ron against the string
xm51 d1 vddok d0 sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ lowers the trip once high

* supply comparator
xm52 oc1 d0 tail sub sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ long for low offset
xm53 oc2 vref tail sub sg13_hv_nmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ same as xm52
xm54 tail vbn vss sub sg13_hv_nmos w=0.8u l=1u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u  $ 2 uA tail
xm55 oc1 oc1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ 1 uA per side
xm56 oc2 oc1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm55
xm57 dip oc2 vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ second gain stage
xm58 dip vbn vss sub sg13_hv_nmos w=0.4u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u  $ 1 uA load
xm59 oc1 en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm60 oc2 en_h vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ clamp, minimum size
xm64 dip x vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ reads low supply until the loops run
xm62 vddok dip vss sub sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm63 vddok dip vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic

* vok gate
* slow the pull-up to about 1 us, because on a fast supply ramp the comparator
* decides while vref is still settling after the kick and would pass too early
xm82 n69 vss vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ rise delay
xc8 okn vss cap_cmim w=18e-6 l=18e-6 m=1  $ 0.5 pF for the rise delay
xm70 n70 dip n69 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ four in series
xm71 n71 low n70 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm70
xm72 n72 start n71 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm70
xm73 okn enb_h n72 vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm70
xm74 okn dip vss sub sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm75 okn low vss sub sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm76 okn start vss sub sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm77 okn enb_h vss sub sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm78 okb okn vss sub sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  $ minimum logic
xm79 okb okn vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ minimum logic
xm80 vok_h okb vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ drives the logic input
xm81 vok_h okb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  $ same as xm80
.ends bias
