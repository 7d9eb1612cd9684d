v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -200 0 0 {name=p3 lab=nbias}
T {beta multiplier} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -290 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -350 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -320 0 0 {name=l3 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -320 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {l 2 um: mirror matching, saturated} 40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -290 0 0 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -350 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -320 0 0 {name=l7 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -320 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {same as M3} 340 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -50 0 0 {name=l9 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 10 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -20 0 0 {name=l11 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 -20 0 0 {name=l12 sig_type=std_logic lab=vss}
T {w/l 2: weak inversion at 330 nA} 40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 220 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 280 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 250 0 0 {name=l44 sig_type=std_logic lab=vss}
T {w/l 0.5: its Vgs sets most of the current} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -20 0 0 {name=M2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=5.44p ps=43.4u pd=34.72u}
C {lab_pin.sym} 320 -50 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 10 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -20 0 0 {name=l15 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 -20 0 0 {name=l16 sig_type=std_logic lab=vss}
T {8 x M1: adds about 50 mV, PTAT} 340 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -20 0 0 {name=R1 w=500n l=40u model=rppd body=vss spiceprefix=X b=49 m=1}
C {lab_pin.sym} 600 -50 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 10 0 0 {name=l18 sig_type=std_logic lab=vss}
T {50 x 40 um: 1.05 Mohm, 330 nA at tt} 620 20 0 0 0.2 0.2 {}
T {start-up} 1000 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=M9 l=80u w=150n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 -290 0 0 {name=l19 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 -350 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -320 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -320 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {l 80 um: pull-up below 50 nA} 1040 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -20 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1020 -50 0 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 10 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -20 0 0 {name=l25 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1020 -20 0 0 {name=l26 sig_type=std_logic lab=vss}
T {copy of M1: clears kick once running} 1040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -20 0 0 {name=M11 l=2u w=300n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 -50 0 0 {name=l27 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1320 10 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -20 0 0 {name=l29 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1320 -20 0 0 {name=l30 sig_type=std_logic lab=vss}
T {l 2 um: off with kick near 0 V} 1340 20 0 0 0.2 0.2 {}
T {nbias leg} 1800 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -320 0 0 {name=M5 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 1820 -290 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 -350 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -320 0 0 {name=l33 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1820 -320 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {2 fingers of M3: 0.66 uA} 1840 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -20 0 0 {name=M6 l=1u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {lab_pin.sym} 1820 -50 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 10 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -20 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 -20 0 0 {name=l38 sig_type=std_logic lab=vss}
T {diode, one finger of the ring starving device} 1840 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -20 0 0 {name=C1 model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -50 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2100 10 0 0 {name=l40 sig_type=std_logic lab=vss}
T {5 pF: holds nbias when the ring starts} 2120 20 0 0 0.2 0.2 {}
