.subckt input_stage vdd vss sub inp inn vbn vbp vcn vcp trim_a trim_b ng pg enb_h

* nmos pair and tail
xmtn tn vbn vss sub sg13_hv_nmos w=24u l=1u ng=1 as=7.2p ad=7.2p ps=48.6u pd=48.6u  $ 60 uA, 6x the vbn diode
xmn1 trim_a inp tn sub sg13_hv_nmos w=80u l=2u ng=1 as=24p ad=24p ps=160.6u pd=160.6u  $ 30 uA, long for matching
xmn2 trim_b inn tn sub sg13_hv_nmos w=80u l=2u ng=1 as=24p ad=24p ps=160.6u pd=160.6u  $ matches xmn1

* pmos pair and tail
xmtp tp vbp vdd vdd sg13_hv_pmos w=72u l=1u ng=1 as=21.6p ad=21.6p ps=144.6u pd=144.6u  $ 60 uA, 6x the vbp diode
xmp1 fo inp tp vdd sg13_hv_pmos w=120u l=1u ng=1 as=36p ad=36p ps=240.6u pd=240.6u  $ 30 uA, wide to match the nmos pair gm
xmp2 fm inn tp vdd sg13_hv_pmos w=120u l=1u ng=1 as=36p ad=36p ps=240.6u pd=240.6u  $ matches xmp1

* local bias for the upper sources
xmbt nbt vbn vss sub sg13_hv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 10 uA from vbn
xmbtc vbt vcn nbt sub sg13_hv_nmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u  $ cascode holds the 10 uA
xmdt vbt vbt vdd vdd sg13_hv_pmos w=36u l=3u ng=1 as=10.8p ad=10.8p ps=72.6u pd=72.6u  $ 1/9 of xmsa

* upper sources and cascodes
xmsa trim_a vbt vdd vdd sg13_hv_pmos w=324u l=3u ng=1 as=97.2p ad=97.2p ps=648.6u pd=648.6u  $ 9x xmdt, long for matching
xmsb trim_b vbt vdd vdd sg13_hv_pmos w=324u l=3u ng=1 as=97.2p ad=97.2p ps=648.6u pd=648.6u  $ matches xmsa
xmca pg vcp trim_a vdd sg13_hv_pmos w=216u l=1u ng=1 as=64.8p ad=64.8p ps=432.6u pd=432.6u  $ wide so trim nodes sit 0.3 V below vdd
xmcb ym vcp trim_b vdd sg13_hv_pmos w=216u l=1u ng=1 as=64.8p ad=64.8p ps=432.6u pd=432.6u  $ matches xmca

* lower mirror with cascodes
xmmo fo ym vss sub sg13_hv_nmos w=72u l=2u ng=1 as=21.6p ad=21.6p ps=144.6u pd=144.6u  $ 80 uA, long for matching
xmmm fm ym vss sub sg13_hv_nmos w=72u l=2u ng=1 as=21.6p ad=21.6p ps=144.6u pd=144.6u  $ matches xmmo
xmco ng vcn fo sub sg13_hv_nmos w=144u l=1u ng=1 as=43.2p ad=43.2p ps=288.6u pd=288.6u  $ low density, leaves 0.3 V on xmmo
xmcm ym vcn fm sub sg13_hv_nmos w=144u l=1u ng=1 as=43.2p ad=43.2p ps=288.6u pd=288.6u  $ matches xmco

* power-down hold
xmoffm ym enb_h vss sub sg13_hv_nmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ keeps the mirror gate at vss

.ends input_stage
