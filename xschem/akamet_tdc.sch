v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1170 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1140 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -1110 0 0 {name=p4 lab=start}
C {ipin.sym} -600 -1080 0 0 {name=p5 lab=stop}
C {ipin.sym} -600 -1050 0 0 {name=p6 lab=bit}
C {ipin.sym} -600 -1020 0 0 {name=p7 lab=nbias}
C {ipin.sym} -600 -990 0 0 {name=p8 lab=pbias}
C {opin.sym} -600 -960 0 0 {name=p9 lab=phase6}
C {opin.sym} -600 -930 0 0 {name=p10 lab=phase5}
C {opin.sym} -600 -900 0 0 {name=p11 lab=phase4}
C {opin.sym} -600 -870 0 0 {name=p12 lab=phase3}
C {opin.sym} -600 -840 0 0 {name=p13 lab=phase2}
C {opin.sym} -600 -810 0 0 {name=p14 lab=phase1}
C {opin.sym} -600 -780 0 0 {name=p15 lab=phase0}
C {opin.sym} -600 -750 0 0 {name=p16 lab=laps_a5}
C {opin.sym} -600 -720 0 0 {name=p17 lab=laps_a4}
C {opin.sym} -600 -690 0 0 {name=p18 lab=laps_a3}
C {opin.sym} -600 -660 0 0 {name=p19 lab=laps_a2}
C {opin.sym} -600 -630 0 0 {name=p20 lab=laps_a1}
C {opin.sym} -600 -600 0 0 {name=p21 lab=laps_a0}
C {opin.sym} -600 -570 0 0 {name=p22 lab=laps_b5}
C {opin.sym} -600 -540 0 0 {name=p23 lab=laps_b4}
C {opin.sym} -600 -510 0 0 {name=p24 lab=laps_b3}
C {opin.sym} -600 -480 0 0 {name=p25 lab=laps_b2}
C {opin.sym} -600 -450 0 0 {name=p26 lab=laps_b1}
C {opin.sym} -600 -420 0 0 {name=p27 lab=laps_b0}
C {opin.sym} -600 -390 0 0 {name=p28 lab=ovf}
C {opin.sym} -600 -360 0 0 {name=p29 lab=done}
C {opin.sym} -600 -330 0 0 {name=p30 lab=bit_q}
T {freeze control} 0 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1300 0 0 {name=MF1 l=130n w=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -1270 0 0 {name=l31 sig_type=std_logic lab=run}
C {lab_pin.sym} -20 -1300 0 0 {name=l32 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 -1330 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -1300 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {minimum oai21} 40 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1300 0 0 {name=MF2 l=130n w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -1270 0 0 {name=l35 sig_type=std_logic lab=run_p}
C {lab_pin.sym} 180 -1300 0 0 {name=l36 sig_type=std_logic lab=stop}
C {lab_pin.sym} 220 -1330 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -1300 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {2 x: series pair} 240 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1300 0 0 {name=MF3 l=130n w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -1270 0 0 {name=l39 sig_type=std_logic lab=run}
C {lab_pin.sym} 380 -1300 0 0 {name=l40 sig_type=std_logic lab=a5}
C {lab_pin.sym} 420 -1330 0 0 {name=l41 sig_type=std_logic lab=run_p}
C {lab_pin.sym} 420 -1300 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {2 x: series pair} 440 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1100 0 0 {name=MF4 l=130n w=600n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 -1130 0 0 {name=l43 sig_type=std_logic lab=run}
C {lab_pin.sym} -20 -1100 0 0 {name=l44 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 -1070 0 0 {name=l45 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 20 -1100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {2 x: series with stop or a5} 40 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1100 0 0 {name=MF5 l=130n w=600n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -1130 0 0 {name=l47 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 180 -1100 0 0 {name=l48 sig_type=std_logic lab=stop}
C {lab_pin.sym} 220 -1070 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -1100 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2 x: series with start} 240 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1100 0 0 {name=MF6 l=130n w=600n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 420 -1130 0 0 {name=l51 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 380 -1100 0 0 {name=l52 sig_type=std_logic lab=a5}
C {lab_pin.sym} 420 -1070 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -1100 0 0 {name=l54 sig_type=std_logic lab=vss}
T {same as MF5} 440 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1300 0 0 {name=MF7 l=130n w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 -1330 0 0 {name=lMF7t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -1300 0 0 {name=lMF7g sig_type=std_logic lab=run}
C {lab_pin.sym} 620 -1270 0 0 {name=lMF7b sig_type=std_logic lab=freeze}
C {lab_pin.sym} 620 -1300 0 0 {name=lMF7k sig_type=std_logic lab=vdd}
T {4 um: pmos rail switch and delay} 640 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1100 0 0 {name=MF8 l=130n w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -1130 0 0 {name=lMF8t sig_type=std_logic lab=freeze}
C {lab_pin.sym} 580 -1100 0 0 {name=lMF8g sig_type=std_logic lab=run}
C {lab_pin.sym} 620 -1070 0 0 {name=lMF8b sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -1100 0 0 {name=lMF8k sig_type=std_logic lab=vss}
T {2 um: pmos rail switch and delay} 640 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -1300 0 0 {name=MF9 l=130n w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 770 -1330 0 0 {name=lMF9t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 -1300 0 0 {name=lMF9g sig_type=std_logic lab=freeze}
C {lab_pin.sym} 770 -1270 0 0 {name=lMF9b sig_type=std_logic lab=go}
C {lab_pin.sym} 770 -1300 0 0 {name=lMF9k sig_type=std_logic lab=vdd}
T {4 um: nmos rail switch} 790 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -1100 0 0 {name=MF10 l=130n w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 770 -1130 0 0 {name=lMF10t sig_type=std_logic lab=go}
C {lab_pin.sym} 730 -1100 0 0 {name=lMF10g sig_type=std_logic lab=freeze}
C {lab_pin.sym} 770 -1070 0 0 {name=lMF10b sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -1100 0 0 {name=lMF10k sig_type=std_logic lab=vss}
T {2 um: nmos rail switch} 790 -1060 0 0 0.2 0.2 {}
T {ring rails, starving and freeze switches} 900 -1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1300 0 0 {name=MS1 l=130n w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=128.7u pd=128.7u}
C {lab_pin.sym} 920 -1330 0 0 {name=lMS1t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -1300 0 0 {name=lMS1g sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -1270 0 0 {name=lMS1b sig_type=std_logic lab=starve_p}
C {lab_pin.sym} 920 -1300 0 0 {name=lMS1k sig_type=std_logic lab=vdd}
T {64 um: small share of the step} 940 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1300 0 0 {name=MS2 l=130n w=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.32p ad=16.32p ps=96.68u pd=96.68u}
C {lab_pin.sym} 1120 -1330 0 0 {name=lMS2t sig_type=std_logic lab=starve_p}
C {lab_pin.sym} 1080 -1300 0 0 {name=lMS2g sig_type=std_logic lab=freeze}
C {lab_pin.sym} 1120 -1270 0 0 {name=lMS2b sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} 1120 -1300 0 0 {name=lMS2k sig_type=std_logic lab=vdd}
T {48 um: few mV drop while running} 1140 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1100 0 0 {name=MS3 l=500n w=96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=32.64p ad=32.64p ps=192.7u pd=192.7u}
C {lab_pin.sym} 920 -1130 0 0 {name=lMS3t sig_type=std_logic lab=starve_n}
C {lab_pin.sym} 880 -1100 0 0 {name=lMS3g sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 -1070 0 0 {name=lMS3b sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -1100 0 0 {name=lMS3k sig_type=std_logic lab=vss}
T {l 0.5 um: tracks the nbias diode} 940 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1100 0 0 {name=MS4 l=130n w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 1120 -1130 0 0 {name=lMS4t sig_type=std_logic lab=ring_vss}
C {lab_pin.sym} 1080 -1100 0 0 {name=lMS4g sig_type=std_logic lab=go}
C {lab_pin.sym} 1120 -1070 0 0 {name=lMS4b sig_type=std_logic lab=starve_n}
C {lab_pin.sym} 1120 -1100 0 0 {name=lMS4k sig_type=std_logic lab=vss}
T {24 um: few mV drop while running} 1140 -1060 0 0 0.2 0.2 {}
T {ring, stage 0 holds the reset state while start is low} 0 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MR0A l=160n w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -630 0 0 {name=lMR0At sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} -20 -600 0 0 {name=lMR0Ag sig_type=std_logic lab=n6}
C {lab_pin.sym} 20 -570 0 0 {name=lMR0Ab sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 -600 0 0 {name=lMR0Ak sig_type=std_logic lab=vdd}
T {same as stage pmos} 40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MR0B l=160n w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 -630 0 0 {name=lMR0Bt sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} 180 -600 0 0 {name=lMR0Bg sig_type=std_logic lab=start}
C {lab_pin.sym} 220 -570 0 0 {name=lMR0Bb sig_type=std_logic lab=n0}
C {lab_pin.sym} 220 -600 0 0 {name=lMR0Bk sig_type=std_logic lab=vdd}
T {same as stage pmos} 240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MR0C l=160n w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -430 0 0 {name=lMR0Ct sig_type=std_logic lab=n0}
C {lab_pin.sym} -20 -400 0 0 {name=lMR0Cg sig_type=std_logic lab=n6}
C {lab_pin.sym} 20 -370 0 0 {name=lMR0Cb sig_type=std_logic lab=m0}
C {lab_pin.sym} 20 -400 0 0 {name=lMR0Ck sig_type=std_logic lab=vss}
T {2 x: series pair acts as one} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MR0D l=160n w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -230 0 0 {name=lMR0Dt sig_type=std_logic lab=m0}
C {lab_pin.sym} -20 -200 0 0 {name=lMR0Dg sig_type=std_logic lab=start}
C {lab_pin.sym} 20 -170 0 0 {name=lMR0Db sig_type=std_logic lab=ring_vss}
C {lab_pin.sym} 20 -200 0 0 {name=lMR0Dk sig_type=std_logic lab=vss}
T {2 x: series pair acts as one} 40 -160 0 0 0.2 0.2 {}
C {capa.sym} 300 -300 0 0 {name=Cw0 m=1 value=1f}
C {lab_pin.sym} 300 -330 0 0 {name=lCw0a sig_type=std_logic lab=n0}
C {lab_pin.sym} 300 -270 0 0 {name=lCw0b sig_type=std_logic lab=vss}
T {wire estimate} 320 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MR1P l=160n w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -630 0 0 {name=lMR1Pt sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} 580 -600 0 0 {name=lMR1Pg sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 -570 0 0 {name=lMR1Pb sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 -600 0 0 {name=lMR1Pk sig_type=std_logic lab=vdd}
T {2 x nmos: equal edges} 640 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MR1N l=160n w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -430 0 0 {name=lMR1Nt sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 -400 0 0 {name=lMR1Ng sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 -370 0 0 {name=lMR1Nb sig_type=std_logic lab=ring_vss}
C {lab_pin.sym} 620 -400 0 0 {name=lMR1Nk sig_type=std_logic lab=vss}
T {l 0.16 um: step spread over corners} 640 -360 0 0 0.2 0.2 {}
C {capa.sym} 750 -100 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 750 -130 0 0 {name=lCw1a sig_type=std_logic lab=n1}
C {lab_pin.sym} 750 -70 0 0 {name=lCw1b sig_type=std_logic lab=vss}
T {wire estimate} 770 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MR2P l=160n w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 -630 0 0 {name=lMR2Pt sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} 880 -600 0 0 {name=lMR2Pg sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 -570 0 0 {name=lMR2Pb sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 -600 0 0 {name=lMR2Pk sig_type=std_logic lab=vdd}
T {2 x nmos: equal edges} 940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MR2N l=160n w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -430 0 0 {name=lMR2Nt sig_type=std_logic lab=n2}
C {lab_pin.sym} 880 -400 0 0 {name=lMR2Ng sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 -370 0 0 {name=lMR2Nb sig_type=std_logic lab=ring_vss}
C {lab_pin.sym} 920 -400 0 0 {name=lMR2Nk sig_type=std_logic lab=vss}
T {l 0.16 um: step spread over corners} 940 -360 0 0 0.2 0.2 {}
C {capa.sym} 1050 -100 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 1050 -130 0 0 {name=lCw2a sig_type=std_logic lab=n2}
C {lab_pin.sym} 1050 -70 0 0 {name=lCw2b sig_type=std_logic lab=vss}
T {wire estimate} 1070 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MR3P l=160n w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -630 0 0 {name=lMR3Pt sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=lMR3Pg sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 -570 0 0 {name=lMR3Pb sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 -600 0 0 {name=lMR3Pk sig_type=std_logic lab=vdd}
T {2 x nmos: equal edges} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MR3N l=160n w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -430 0 0 {name=lMR3Nt sig_type=std_logic lab=n3}
C {lab_pin.sym} 1180 -400 0 0 {name=lMR3Ng sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 -370 0 0 {name=lMR3Nb sig_type=std_logic lab=ring_vss}
C {lab_pin.sym} 1220 -400 0 0 {name=lMR3Nk sig_type=std_logic lab=vss}
T {l 0.16 um: step spread over corners} 1240 -360 0 0 0.2 0.2 {}
C {capa.sym} 1350 -100 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 1350 -130 0 0 {name=lCw3a sig_type=std_logic lab=n3}
C {lab_pin.sym} 1350 -70 0 0 {name=lCw3b sig_type=std_logic lab=vss}
T {wire estimate} 1370 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MR4P l=160n w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 -630 0 0 {name=lMR4Pt sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} 1480 -600 0 0 {name=lMR4Pg sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 -570 0 0 {name=lMR4Pb sig_type=std_logic lab=n4}
C {lab_pin.sym} 1520 -600 0 0 {name=lMR4Pk sig_type=std_logic lab=vdd}
T {2 x nmos: equal edges} 1540 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MR4N l=160n w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -430 0 0 {name=lMR4Nt sig_type=std_logic lab=n4}
C {lab_pin.sym} 1480 -400 0 0 {name=lMR4Ng sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 -370 0 0 {name=lMR4Nb sig_type=std_logic lab=ring_vss}
C {lab_pin.sym} 1520 -400 0 0 {name=lMR4Nk sig_type=std_logic lab=vss}
T {l 0.16 um: step spread over corners} 1540 -360 0 0 0.2 0.2 {}
C {capa.sym} 1650 -100 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 1650 -130 0 0 {name=lCw4a sig_type=std_logic lab=n4}
C {lab_pin.sym} 1650 -70 0 0 {name=lCw4b sig_type=std_logic lab=vss}
T {wire estimate} 1670 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MR5P l=160n w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 -630 0 0 {name=lMR5Pt sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} 1780 -600 0 0 {name=lMR5Pg sig_type=std_logic lab=n4}
C {lab_pin.sym} 1820 -570 0 0 {name=lMR5Pb sig_type=std_logic lab=n5}
C {lab_pin.sym} 1820 -600 0 0 {name=lMR5Pk sig_type=std_logic lab=vdd}
T {2 x nmos: equal edges} 1840 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MR5N l=160n w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -430 0 0 {name=lMR5Nt sig_type=std_logic lab=n5}
C {lab_pin.sym} 1780 -400 0 0 {name=lMR5Ng sig_type=std_logic lab=n4}
C {lab_pin.sym} 1820 -370 0 0 {name=lMR5Nb sig_type=std_logic lab=ring_vss}
C {lab_pin.sym} 1820 -400 0 0 {name=lMR5Nk sig_type=std_logic lab=vss}
T {l 0.16 um: step spread over corners} 1840 -360 0 0 0.2 0.2 {}
C {capa.sym} 1950 -100 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 1950 -130 0 0 {name=lCw5a sig_type=std_logic lab=n5}
C {lab_pin.sym} 1950 -70 0 0 {name=lCw5b sig_type=std_logic lab=vss}
T {wire estimate} 1970 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MR6P l=160n w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 -630 0 0 {name=lMR6Pt sig_type=std_logic lab=ring_vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=lMR6Pg sig_type=std_logic lab=n5}
C {lab_pin.sym} 2120 -570 0 0 {name=lMR6Pb sig_type=std_logic lab=n6}
C {lab_pin.sym} 2120 -600 0 0 {name=lMR6Pk sig_type=std_logic lab=vdd}
T {2 x nmos: equal edges} 2140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MR6N l=160n w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 -430 0 0 {name=lMR6Nt sig_type=std_logic lab=n6}
C {lab_pin.sym} 2080 -400 0 0 {name=lMR6Ng sig_type=std_logic lab=n5}
C {lab_pin.sym} 2120 -370 0 0 {name=lMR6Nb sig_type=std_logic lab=ring_vss}
C {lab_pin.sym} 2120 -400 0 0 {name=lMR6Nk sig_type=std_logic lab=vss}
T {l 0.16 um: step spread over corners} 2140 -360 0 0 0.2 0.2 {}
C {capa.sym} 2250 -100 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 2250 -130 0 0 {name=lCw6a sig_type=std_logic lab=n6}
C {lab_pin.sym} 2250 -70 0 0 {name=lCw6b sig_type=std_logic lab=vss}
T {wire estimate} 2270 -60 0 0 0.2 0.2 {}
T {phase taps, equal load on every ring node} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MT0P l=130n w=300n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 330 0 0 {name=l221 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -20 300 0 0 {name=l222 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 270 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l224 sig_type=std_logic lab=vdd}
T {minimum: light ring load} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MT0N l=130n w=150n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 20 470 0 0 {name=l225 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -20 500 0 0 {name=l226 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 530 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l228 sig_type=std_logic lab=vss}
T {minimum: light ring load} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MT1P l=130n w=300n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 330 0 0 {name=l229 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 280 300 0 0 {name=l230 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 270 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {minimum: light ring load} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MT1N l=130n w=150n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 320 470 0 0 {name=l233 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 280 500 0 0 {name=l234 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 530 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=l236 sig_type=std_logic lab=vss}
T {minimum: light ring load} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MT2P l=130n w=300n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 330 0 0 {name=l237 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 580 300 0 0 {name=l238 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 270 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l240 sig_type=std_logic lab=vdd}
T {minimum: light ring load} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MT2N l=130n w=150n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 620 470 0 0 {name=l241 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 580 500 0 0 {name=l242 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 530 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l244 sig_type=std_logic lab=vss}
T {minimum: light ring load} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MT3P l=130n w=300n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 330 0 0 {name=l245 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 880 300 0 0 {name=l246 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 270 0 0 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {minimum: light ring load} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MT3N l=130n w=150n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 920 470 0 0 {name=l249 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 880 500 0 0 {name=l250 sig_type=std_logic lab=n3}
C {lab_pin.sym} 920 530 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 500 0 0 {name=l252 sig_type=std_logic lab=vss}
T {minimum: light ring load} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MT4P l=130n w=300n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 330 0 0 {name=l253 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1180 300 0 0 {name=l254 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1220 270 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {minimum: light ring load} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MT4N l=130n w=150n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 1220 470 0 0 {name=l257 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1180 500 0 0 {name=l258 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1220 530 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l260 sig_type=std_logic lab=vss}
T {minimum: light ring load} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MT5P l=130n w=300n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 330 0 0 {name=l261 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1480 300 0 0 {name=l262 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1520 270 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l264 sig_type=std_logic lab=vdd}
T {minimum: light ring load} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MT5N l=130n w=150n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 1520 470 0 0 {name=l265 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1480 500 0 0 {name=l266 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1520 530 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 500 0 0 {name=l268 sig_type=std_logic lab=vss}
T {minimum: light ring load} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MT6P l=130n w=300n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 330 0 0 {name=l269 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1780 300 0 0 {name=l270 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1820 270 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 300 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {minimum: light ring load} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MT6N l=130n w=150n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 1820 470 0 0 {name=l273 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1780 500 0 0 {name=l274 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1820 530 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 500 0 0 {name=l276 sig_type=std_logic lab=vss}
T {minimum: light ring load} 1840 540 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 700 0 0 {name=xpd1 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: phase tap, light ring load} 220 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 700 0 0 {name=l277 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 340 700 0 0 {name=l278 sig_type=std_logic lab=pd1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 700 0 0 {name=xpd3 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: phase tap, light ring load} 820 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 700 0 0 {name=l279 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 940 700 0 0 {name=l280 sig_type=std_logic lab=pd3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 700 0 0 {name=xpd5 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: phase tap, light ring load} 1420 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1460 700 0 0 {name=l281 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1540 700 0 0 {name=l282 sig_type=std_logic lab=pd5}
T {lap counters, b half a lap after a} 0 850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 700 0 0 {name=xca VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: counter a clock from node 6} 2120 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2160 700 0 0 {name=l283 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 2240 700 0 0 {name=l284 sig_type=std_logic lab=clka}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 700 0 0 {name=xcb VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: counter b clock, half a lap later} 2320 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2360 700 0 0 {name=l285 sig_type=std_logic lab=clka}
C {lab_pin.sym} 2440 700 0 0 {name=l286 sig_type=std_logic lab=clkb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 700 0 0 {name=xcr VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: clear polarity} 2520 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2560 700 0 0 {name=l287 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2640 700 0 0 {name=l288 sig_type=std_logic lab=count_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1000 0 0 {name=xca0 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: toggles at 1.6 GHz at tt} -80 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} -90 980 0 0 {name=l289 sig_type=std_logic lab=clka}
C {lab_pin.sym} -90 1000 0 0 {name=l290 sig_type=std_logic lab=a0n}
C {lab_pin.sym} -90 1020 0 0 {name=l291 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 90 980 0 0 {name=l292 sig_type=std_logic lab=a0}
C {lab_pin.sym} 90 1000 0 0 {name=l293 sig_type=std_logic lab=a0n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 1000 0 0 {name=xca1 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 220 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 210 980 0 0 {name=l294 sig_type=std_logic lab=a0n}
C {lab_pin.sym} 210 1000 0 0 {name=l295 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 210 1020 0 0 {name=l296 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 390 980 0 0 {name=l297 sig_type=std_logic lab=a1}
C {lab_pin.sym} 390 1000 0 0 {name=l298 sig_type=std_logic lab=a1n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1000 0 0 {name=xca2 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 520 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 510 980 0 0 {name=l299 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 510 1000 0 0 {name=l300 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 510 1020 0 0 {name=l301 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 690 980 0 0 {name=l302 sig_type=std_logic lab=a2}
C {lab_pin.sym} 690 1000 0 0 {name=l303 sig_type=std_logic lab=a2n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 1000 0 0 {name=xca3 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 820 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 810 980 0 0 {name=l304 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 810 1000 0 0 {name=l305 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 810 1020 0 0 {name=l306 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 990 980 0 0 {name=l307 sig_type=std_logic lab=a3}
C {lab_pin.sym} 990 1000 0 0 {name=l308 sig_type=std_logic lab=a3n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1000 0 0 {name=xca4 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 1120 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 1110 980 0 0 {name=l309 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 1110 1000 0 0 {name=l310 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 1110 1020 0 0 {name=l311 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 1290 980 0 0 {name=l312 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1290 1000 0 0 {name=l313 sig_type=std_logic lab=a4n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 1000 0 0 {name=xca5 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 1420 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 1410 980 0 0 {name=l314 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 1410 1000 0 0 {name=l315 sig_type=std_logic lab=a5n}
C {lab_pin.sym} 1410 1020 0 0 {name=l316 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 1590 980 0 0 {name=l317 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1590 1000 0 0 {name=l318 sig_type=std_logic lab=a5n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1200 0 0 {name=xcb0 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: toggles at 1.6 GHz at tt} -80 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} -90 1180 0 0 {name=l319 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -90 1200 0 0 {name=l320 sig_type=std_logic lab=b0n}
C {lab_pin.sym} -90 1220 0 0 {name=l321 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 90 1180 0 0 {name=l322 sig_type=std_logic lab=b0}
C {lab_pin.sym} 90 1200 0 0 {name=l323 sig_type=std_logic lab=b0n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 1200 0 0 {name=xcb1 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 220 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 210 1180 0 0 {name=l324 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 210 1200 0 0 {name=l325 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 210 1220 0 0 {name=l326 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 390 1180 0 0 {name=l327 sig_type=std_logic lab=b1}
C {lab_pin.sym} 390 1200 0 0 {name=l328 sig_type=std_logic lab=b1n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1200 0 0 {name=xcb2 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 520 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 510 1180 0 0 {name=l329 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 510 1200 0 0 {name=l330 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 510 1220 0 0 {name=l331 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 690 1180 0 0 {name=l332 sig_type=std_logic lab=b2}
C {lab_pin.sym} 690 1200 0 0 {name=l333 sig_type=std_logic lab=b2n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 1200 0 0 {name=xcb3 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 820 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 810 1180 0 0 {name=l334 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 810 1200 0 0 {name=l335 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 810 1220 0 0 {name=l336 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 990 1180 0 0 {name=l337 sig_type=std_logic lab=b3}
C {lab_pin.sym} 990 1200 0 0 {name=l338 sig_type=std_logic lab=b3n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1200 0 0 {name=xcb4 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 1120 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1110 1180 0 0 {name=l339 sig_type=std_logic lab=b3n}
C {lab_pin.sym} 1110 1200 0 0 {name=l340 sig_type=std_logic lab=b4n}
C {lab_pin.sym} 1110 1220 0 0 {name=l341 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 1290 1180 0 0 {name=l342 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1290 1200 0 0 {name=l343 sig_type=std_logic lab=b4n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 1200 0 0 {name=xcb5 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: ripple stage} 1420 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1410 1180 0 0 {name=l344 sig_type=std_logic lab=b4n}
C {lab_pin.sym} 1410 1200 0 0 {name=l345 sig_type=std_logic lab=b5n}
C {lab_pin.sym} 1410 1220 0 0 {name=l346 sig_type=std_logic lab=count_b}
C {lab_pin.sym} 1590 1180 0 0 {name=l347 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1590 1200 0 0 {name=l348 sig_type=std_logic lab=b5n}
T {output registers, loaded after the counters settle} 0 1450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2000 1000 0 0 {name=xclr VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: clear only while clk and start low} 1920 1050 0 0 0.15 0.15 {}
C {lab_pin.sym} 1940 980 0 0 {name=l349 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1940 1020 0 0 {name=l350 sig_type=std_logic lab=start}
C {lab_pin.sym} 2060 1000 0 0 {name=l351 sig_type=std_logic lab=clear_b}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2200 1200 0 0 {name=xdl0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2160 1200 0 0 {name=l352 sig_type=std_logic lab=freeze}
C {lab_pin.sym} 2240 1200 0 0 {name=l353 sig_type=std_logic lab=late0}
T {longer than ripple at slow} 2160 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2400 1200 0 0 {name=xdl1 VDD=vdd VSS=vss prefix=sg13g2_}
T {second delay stage} 2320 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2360 1200 0 0 {name=l354 sig_type=std_logic lab=late0}
C {lab_pin.sym} 2440 1200 0 0 {name=l355 sig_type=std_logic lab=late1}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2600 1200 0 0 {name=xld VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2560 1200 0 0 {name=l356 sig_type=std_logic lab=late1}
C {lab_pin.sym} 2640 1200 0 0 {name=l357 sig_type=std_logic lab=load}
T {22 clock loads} 2560 1240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1600 0 0 {name=xr_phase0 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} -80 1650 0 0 0.15 0.15 {}
C {lab_pin.sym} -90 1580 0 0 {name=l358 sig_type=std_logic lab=load}
C {lab_pin.sym} -90 1600 0 0 {name=l359 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -90 1620 0 0 {name=l360 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 90 1580 0 0 {name=l361 sig_type=std_logic lab=phase0}
C {lab_pin.sym} 90 1600 0 0 {name=l362 sig_type=std_logic lab=phase0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 1600 0 0 {name=xr_phase1 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 220 1650 0 0 0.15 0.15 {}
C {lab_pin.sym} 210 1580 0 0 {name=l363 sig_type=std_logic lab=load}
C {lab_pin.sym} 210 1600 0 0 {name=l364 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 210 1620 0 0 {name=l365 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 390 1580 0 0 {name=l366 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 390 1600 0 0 {name=l367 sig_type=std_logic lab=phase1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1600 0 0 {name=xr_phase2 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 520 1650 0 0 0.15 0.15 {}
C {lab_pin.sym} 510 1580 0 0 {name=l368 sig_type=std_logic lab=load}
C {lab_pin.sym} 510 1600 0 0 {name=l369 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 510 1620 0 0 {name=l370 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 690 1580 0 0 {name=l371 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 690 1600 0 0 {name=l372 sig_type=std_logic lab=phase2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 1600 0 0 {name=xr_phase3 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 820 1650 0 0 0.15 0.15 {}
C {lab_pin.sym} 810 1580 0 0 {name=l373 sig_type=std_logic lab=load}
C {lab_pin.sym} 810 1600 0 0 {name=l374 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 810 1620 0 0 {name=l375 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 990 1580 0 0 {name=l376 sig_type=std_logic lab=phase3}
C {lab_pin.sym} 990 1600 0 0 {name=l377 sig_type=std_logic lab=phase3_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1600 0 0 {name=xr_phase4 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 1120 1650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1110 1580 0 0 {name=l378 sig_type=std_logic lab=load}
C {lab_pin.sym} 1110 1600 0 0 {name=l379 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1110 1620 0 0 {name=l380 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1290 1580 0 0 {name=l381 sig_type=std_logic lab=phase4}
C {lab_pin.sym} 1290 1600 0 0 {name=l382 sig_type=std_logic lab=phase4_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 1600 0 0 {name=xr_phase5 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 1420 1650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1410 1580 0 0 {name=l383 sig_type=std_logic lab=load}
C {lab_pin.sym} 1410 1600 0 0 {name=l384 sig_type=std_logic lab=pd5}
C {lab_pin.sym} 1410 1620 0 0 {name=l385 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1590 1580 0 0 {name=l386 sig_type=std_logic lab=phase5}
C {lab_pin.sym} 1590 1600 0 0 {name=l387 sig_type=std_logic lab=phase5_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 1600 0 0 {name=xr_phase6 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 1720 1650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1710 1580 0 0 {name=l388 sig_type=std_logic lab=load}
C {lab_pin.sym} 1710 1600 0 0 {name=l389 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1710 1620 0 0 {name=l390 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1890 1580 0 0 {name=l391 sig_type=std_logic lab=phase6}
C {lab_pin.sym} 1890 1600 0 0 {name=l392 sig_type=std_logic lab=phase6_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 1600 0 0 {name=xr_laps_a0 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 2020 1650 0 0 0.15 0.15 {}
C {lab_pin.sym} 2010 1580 0 0 {name=l393 sig_type=std_logic lab=load}
C {lab_pin.sym} 2010 1600 0 0 {name=l394 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2010 1620 0 0 {name=l395 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 2190 1580 0 0 {name=l396 sig_type=std_logic lab=laps_a0}
C {lab_pin.sym} 2190 1600 0 0 {name=l397 sig_type=std_logic lab=laps_a0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1800 0 0 {name=xr_laps_a1 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} -80 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} -90 1780 0 0 {name=l398 sig_type=std_logic lab=load}
C {lab_pin.sym} -90 1800 0 0 {name=l399 sig_type=std_logic lab=a1}
C {lab_pin.sym} -90 1820 0 0 {name=l400 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 90 1780 0 0 {name=l401 sig_type=std_logic lab=laps_a1}
C {lab_pin.sym} 90 1800 0 0 {name=l402 sig_type=std_logic lab=laps_a1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 1800 0 0 {name=xr_laps_a2 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 220 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 210 1780 0 0 {name=l403 sig_type=std_logic lab=load}
C {lab_pin.sym} 210 1800 0 0 {name=l404 sig_type=std_logic lab=a2}
C {lab_pin.sym} 210 1820 0 0 {name=l405 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 390 1780 0 0 {name=l406 sig_type=std_logic lab=laps_a2}
C {lab_pin.sym} 390 1800 0 0 {name=l407 sig_type=std_logic lab=laps_a2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 1800 0 0 {name=xr_laps_a3 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 520 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 510 1780 0 0 {name=l408 sig_type=std_logic lab=load}
C {lab_pin.sym} 510 1800 0 0 {name=l409 sig_type=std_logic lab=a3}
C {lab_pin.sym} 510 1820 0 0 {name=l410 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 690 1780 0 0 {name=l411 sig_type=std_logic lab=laps_a3}
C {lab_pin.sym} 690 1800 0 0 {name=l412 sig_type=std_logic lab=laps_a3_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 1800 0 0 {name=xr_laps_a4 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 820 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 810 1780 0 0 {name=l413 sig_type=std_logic lab=load}
C {lab_pin.sym} 810 1800 0 0 {name=l414 sig_type=std_logic lab=a4}
C {lab_pin.sym} 810 1820 0 0 {name=l415 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 990 1780 0 0 {name=l416 sig_type=std_logic lab=laps_a4}
C {lab_pin.sym} 990 1800 0 0 {name=l417 sig_type=std_logic lab=laps_a4_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1800 0 0 {name=xr_laps_a5 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 1120 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 1110 1780 0 0 {name=l418 sig_type=std_logic lab=load}
C {lab_pin.sym} 1110 1800 0 0 {name=l419 sig_type=std_logic lab=a5}
C {lab_pin.sym} 1110 1820 0 0 {name=l420 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1290 1780 0 0 {name=l421 sig_type=std_logic lab=laps_a5}
C {lab_pin.sym} 1290 1800 0 0 {name=l422 sig_type=std_logic lab=laps_a5_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 1800 0 0 {name=xr_laps_b0 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 1420 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 1410 1780 0 0 {name=l423 sig_type=std_logic lab=load}
C {lab_pin.sym} 1410 1800 0 0 {name=l424 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1410 1820 0 0 {name=l425 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1590 1780 0 0 {name=l426 sig_type=std_logic lab=laps_b0}
C {lab_pin.sym} 1590 1800 0 0 {name=l427 sig_type=std_logic lab=laps_b0_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 1800 0 0 {name=xr_laps_b1 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 1720 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 1710 1780 0 0 {name=l428 sig_type=std_logic lab=load}
C {lab_pin.sym} 1710 1800 0 0 {name=l429 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1710 1820 0 0 {name=l430 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1890 1780 0 0 {name=l431 sig_type=std_logic lab=laps_b1}
C {lab_pin.sym} 1890 1800 0 0 {name=l432 sig_type=std_logic lab=laps_b1_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 1800 0 0 {name=xr_laps_b2 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 2020 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 2010 1780 0 0 {name=l433 sig_type=std_logic lab=load}
C {lab_pin.sym} 2010 1800 0 0 {name=l434 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2010 1820 0 0 {name=l435 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 2190 1780 0 0 {name=l436 sig_type=std_logic lab=laps_b2}
C {lab_pin.sym} 2190 1800 0 0 {name=l437 sig_type=std_logic lab=laps_b2_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 2000 0 0 {name=xr_laps_b3 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} -80 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} -90 1980 0 0 {name=l438 sig_type=std_logic lab=load}
C {lab_pin.sym} -90 2000 0 0 {name=l439 sig_type=std_logic lab=b3}
C {lab_pin.sym} -90 2020 0 0 {name=l440 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 90 1980 0 0 {name=l441 sig_type=std_logic lab=laps_b3}
C {lab_pin.sym} 90 2000 0 0 {name=l442 sig_type=std_logic lab=laps_b3_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 2000 0 0 {name=xr_laps_b4 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 220 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 210 1980 0 0 {name=l443 sig_type=std_logic lab=load}
C {lab_pin.sym} 210 2000 0 0 {name=l444 sig_type=std_logic lab=b4}
C {lab_pin.sym} 210 2020 0 0 {name=l445 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 390 1980 0 0 {name=l446 sig_type=std_logic lab=laps_b4}
C {lab_pin.sym} 390 2000 0 0 {name=l447 sig_type=std_logic lab=laps_b4_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 2000 0 0 {name=xr_laps_b5 VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 520 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 510 1980 0 0 {name=l448 sig_type=std_logic lab=load}
C {lab_pin.sym} 510 2000 0 0 {name=l449 sig_type=std_logic lab=b5}
C {lab_pin.sym} 510 2020 0 0 {name=l450 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 690 1980 0 0 {name=l451 sig_type=std_logic lab=laps_b5}
C {lab_pin.sym} 690 2000 0 0 {name=l452 sig_type=std_logic lab=laps_b5_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 2000 0 0 {name=xr_ovf VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 820 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 810 1980 0 0 {name=l453 sig_type=std_logic lab=load}
C {lab_pin.sym} 810 2000 0 0 {name=l454 sig_type=std_logic lab=a5}
C {lab_pin.sym} 810 2020 0 0 {name=l455 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 990 1980 0 0 {name=l456 sig_type=std_logic lab=ovf}
C {lab_pin.sym} 990 2000 0 0 {name=l457 sig_type=std_logic lab=ovf_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 2000 0 0 {name=xr_done VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 1120 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 1110 1980 0 0 {name=l458 sig_type=std_logic lab=load}
C {lab_pin.sym} 1110 2000 0 0 {name=l459 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1110 2020 0 0 {name=l460 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1290 1980 0 0 {name=l461 sig_type=std_logic lab=done}
C {lab_pin.sym} 1290 2000 0 0 {name=l462 sig_type=std_logic lab=done_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 2000 0 0 {name=xr_bit_q VDD=vdd VSS=vss prefix=sg13g2_}
T {x1: static data at load} 1420 2050 0 0 0.15 0.15 {}
C {lab_pin.sym} 1410 1980 0 0 {name=l463 sig_type=std_logic lab=load}
C {lab_pin.sym} 1410 2000 0 0 {name=l464 sig_type=std_logic lab=bit}
C {lab_pin.sym} 1410 2020 0 0 {name=l465 sig_type=std_logic lab=clear_b}
C {lab_pin.sym} 1590 1980 0 0 {name=l466 sig_type=std_logic lab=bit_q}
C {lab_pin.sym} 1590 2000 0 0 {name=l467 sig_type=std_logic lab=bit_q_n}
