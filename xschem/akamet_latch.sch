v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 0 {name=p1000 lab=vdd}
C {iopin.sym} 40 -570 0 0 {name=p1001 lab=vss}
C {ipin.sym} 40 -540 0 0 {name=p1002 lab=eq}
C {ipin.sym} 40 -510 0 0 {name=p1003 lab=eqb}
C {ipin.sym} 40 -480 0 0 {name=p1004 lab=start}
C {ipin.sym} 40 -450 0 0 {name=p1005 lab=startb}
C {iopin.sym} 40 -420 0 0 {name=p1006 lab=q}
C {iopin.sym} 40 -390 0 0 {name=p1007 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -630 2 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=p2 sig_type=std_logic lab=startb}
C {lab_pin.sym} 320 -570 2 0 {name=p3 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 320 -600 2 0 {name=p4 sig_type=std_logic lab=vdd}
T {w 4 um: rails restored fast} 370 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -600 0 0 {name=MNF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 640 -630 2 0 {name=p5 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 600 -600 0 0 {name=p6 sig_type=std_logic lab=start}
C {lab_pin.sym} 640 -570 2 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -600 2 0 {name=p8 sig_type=std_logic lab=vss}
T {w 2 um: rails restored fast} 690 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -600 0 0 {name=MP1 l=0.4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 960 -630 2 0 {name=p9 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 920 -600 0 0 {name=p10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 960 -570 2 0 {name=p11 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 -600 2 0 {name=p12 sig_type=std_logic lab=vdd}
T {2 um2, w/l 12: pmos carries the gm} 1010 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -600 0 0 {name=MP2 l=0.4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1280 -630 2 0 {name=p13 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1240 -600 0 0 {name=p14 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 -570 2 0 {name=p15 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 -600 2 0 {name=p16 sig_type=std_logic lab=vdd}
T {2 um2, w/l 12: pmos carries the gm} 1330 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -600 0 0 {name=MN1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1600 -630 2 0 {name=p17 sig_type=std_logic lab=q}
C {lab_pin.sym} 1560 -600 0 0 {name=p18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1600 -570 2 0 {name=p19 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 1600 -600 2 0 {name=p20 sig_type=std_logic lab=vss}
T {4 um2: nmos mismatch dominates} 1650 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1920 -630 2 0 {name=p21 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1880 -600 0 0 {name=p22 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 -570 2 0 {name=p23 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 1920 -600 2 0 {name=p24 sig_type=std_logic lab=vss}
T {4 um2: nmos mismatch dominates} 1970 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=MNEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -370 2 0 {name=p25 sig_type=std_logic lab=q}
C {lab_pin.sym} 280 -340 0 0 {name=p26 sig_type=std_logic lab=eq}
C {lab_pin.sym} 320 -310 2 0 {name=p27 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 -340 2 0 {name=p28 sig_type=std_logic lab=vss}
T {minimum: low charge injection} 370 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -340 0 0 {name=MPEQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 640 -370 2 0 {name=p29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 -340 0 0 {name=p30 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 640 -310 2 0 {name=p31 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 -340 2 0 {name=p32 sig_type=std_logic lab=vdd}
T {minimum: low charge injection} 690 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -340 0 0 {name=MNEQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 960 -370 2 0 {name=p33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 -340 0 0 {name=p34 sig_type=std_logic lab=eq}
C {lab_pin.sym} 960 -310 2 0 {name=p35 sig_type=std_logic lab=mid}
C {lab_pin.sym} 960 -340 2 0 {name=p36 sig_type=std_logic lab=vss}
T {minimum: low charge injection} 1010 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -340 0 0 {name=MPEQB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 -370 2 0 {name=p37 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1240 -340 0 0 {name=p38 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 1280 -310 2 0 {name=p39 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 -340 2 0 {name=p40 sig_type=std_logic lab=vdd}
T {minimum: low charge injection} 1330 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -340 0 0 {name=MNEVTOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1600 -370 2 0 {name=p41 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1560 -340 0 0 {name=p42 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1600 -310 2 0 {name=p43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1600 -340 2 0 {name=p44 sig_type=std_logic lab=vss}
T {minimum: low charge injection} 1650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -340 0 0 {name=MPEVTOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1920 -370 2 0 {name=p45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1880 -340 0 0 {name=p46 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 1920 -310 2 0 {name=p47 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1920 -340 2 0 {name=p48 sig_type=std_logic lab=vdd}
T {minimum: low charge injection} 1970 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MNEVBOT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -110 2 0 {name=p49 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 280 -80 0 0 {name=p50 sig_type=std_logic lab=eq}
C {lab_pin.sym} 320 -50 2 0 {name=p51 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 -80 2 0 {name=p52 sig_type=std_logic lab=vss}
T {minimum: low charge injection} 370 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -80 0 0 {name=MPEVBOT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 640 -110 2 0 {name=p53 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 -80 0 0 {name=p54 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 640 -50 2 0 {name=p55 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 640 -80 2 0 {name=p56 sig_type=std_logic lab=vdd}
T {minimum: low charge injection} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -80 0 0 {name=MNK1 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 960 -110 2 0 {name=p57 sig_type=std_logic lab=keep}
C {lab_pin.sym} 920 -80 0 0 {name=p58 sig_type=std_logic lab=keep}
C {lab_pin.sym} 960 -50 2 0 {name=p59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -80 2 0 {name=p60 sig_type=std_logic lab=vss}
T {l 8 um stack: keeper under 100 nA} 1010 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -80 0 0 {name=MNK2 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1280 -110 2 0 {name=p61 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1240 -80 0 0 {name=p62 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1280 -50 2 0 {name=p63 sig_type=std_logic lab=keep}
C {lab_pin.sym} 1280 -80 2 0 {name=p64 sig_type=std_logic lab=vss}
T {l 8 um stack: keeper under 100 nA} 1330 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -80 0 0 {name=MPK2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1600 -110 2 0 {name=p65 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 1560 -80 0 0 {name=p66 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1600 -50 2 0 {name=p67 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1600 -80 2 0 {name=p68 sig_type=std_logic lab=vdd}
T {w 2 um: keeper centred near vdd/2} 1650 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -80 0 0 {name=MPK1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1920 -110 2 0 {name=p69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -80 0 0 {name=p70 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 1920 -50 2 0 {name=p71 sig_type=std_logic lab=keepb}
C {lab_pin.sym} 1920 -80 2 0 {name=p72 sig_type=std_logic lab=vdd}
T {w 2 um: keeper centred near vdd/2} 1970 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 180 0 0 {name=CLQ model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 150 2 0 {name=p73 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 210 2 0 {name=p74 sig_type=std_logic lab=vss}
T {6 fF: node near 52 fF at inj} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 180 0 0 {name=CLQB model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 150 2 0 {name=p75 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 210 2 0 {name=p76 sig_type=std_logic lab=vss}
T {6 fF: node near 52 fF at inj} 660 220 0 0 0.2 0.2 {}
