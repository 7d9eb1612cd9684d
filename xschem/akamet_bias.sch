v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -200 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 -160 0 0 {name=p4 lab=pbias}
T {beta multiplier} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -270 0 0 {name=l5 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {l 2 um: mirror matching, saturated} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -270 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 320 -330 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {same as M3} 340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=ref}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {w/l 2: weak inversion at 370 nA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=5.44p ps=43.4u pd=34.72u}
C {lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 320 30 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {8 x M1: 54 mV across R} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R1 w=500n l=40u model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 230 0 0 {name=l22 sig_type=std_logic lab=vss}
T {10 x 40 um: 210 kohm, 370 nA at tt} 340 240 0 0 0.2 0.2 {}
T {start-up} 700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M9 l=80u w=150n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 720 -270 0 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 680 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -330 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -300 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {l 80 um: pull-up below 50 nA} 740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 720 -30 0 0 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 680 0 0 0 {name=l28 sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {copy of M1: clears kick once running} 740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M11 l=2u w=300n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -30 0 0 {name=l31 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 980 0 0 0 {name=l32 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1020 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l34 sig_type=std_logic lab=vss}
T {l 2 um: off with kick near 0 V} 1040 40 0 0 0.2 0.2 {}
T {ring bias} 1400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 -270 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 -300 0 0 {name=l36 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 -330 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -300 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {half of M3: 185 nA} 1440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M6 l=40u w=150n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 1420 -30 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1380 0 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1420 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {long diode: starving gate for a 45 ps step} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1720 -30 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1680 0 0 0 {name=l44 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1720 30 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 0 0 0 {name=l46 sig_type=std_logic lab=vss}
T {half of M1: 185 nA} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=M8 l=40u w=150n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=980n pd=980n}
C {lab_pin.sym} 1720 -270 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1680 -300 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1720 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -300 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {long diode: starving gate for a 45 ps step} 1740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l51 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2000 30 0 0 {name=l52 sig_type=std_logic lab=vss}
T {150 fF: holds nbias against ring kicks} 2020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -270 0 0 {name=l54 sig_type=std_logic lab=pbias}
T {150 fF: holds pbias against ring kicks} 2020 -260 0 0 0.2 0.2 {}
