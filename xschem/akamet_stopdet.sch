v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 0 {name=p1000 lab=vdd}
C {iopin.sym} 40 -570 0 0 {name=p1001 lab=vss}
C {ipin.sym} 40 -540 0 0 {name=p1002 lab=q}
C {ipin.sym} 40 -510 0 0 {name=p1003 lab=qb}
C {opin.sym} 40 -480 0 0 {name=p1004 lab=bit}
C {opin.sym} 40 -450 0 0 {name=p1005 lab=stop}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPHQ l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -630 2 0 {name=p1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=p2 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 -570 2 0 {name=p3 sig_type=std_logic lab=high_q}
C {lab_pin.sym} 320 -600 2 0 {name=p4 sig_type=std_logic lab=vdd}
T {0.15 um2: threshold matching} 370 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -600 0 0 {name=MNHQ l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 640 -630 2 0 {name=p5 sig_type=std_logic lab=high_q}
C {lab_pin.sym} 600 -600 0 0 {name=p6 sig_type=std_logic lab=q}
C {lab_pin.sym} 640 -570 2 0 {name=p7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 -600 2 0 {name=p8 sig_type=std_logic lab=vss}
T {source on the other node: no idle current} 690 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -600 0 0 {name=MNLQ l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 960 -630 2 0 {name=p9 sig_type=std_logic lab=low_q}
C {lab_pin.sym} 920 -600 0 0 {name=p10 sig_type=std_logic lab=q}
C {lab_pin.sym} 960 -570 2 0 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -600 2 0 {name=p12 sig_type=std_logic lab=vss}
T {0.15 um2: threshold matching} 1010 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -600 0 0 {name=MPLQ l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1280 -630 2 0 {name=p13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 -600 0 0 {name=p14 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 -570 2 0 {name=p15 sig_type=std_logic lab=low_q}
C {lab_pin.sym} 1280 -600 2 0 {name=p16 sig_type=std_logic lab=vdd}
T {source on the other node: no idle current} 1330 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -600 0 0 {name=MPHQB l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1600 -630 2 0 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -600 0 0 {name=p18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1600 -570 2 0 {name=p19 sig_type=std_logic lab=high_qb}
C {lab_pin.sym} 1600 -600 2 0 {name=p20 sig_type=std_logic lab=vdd}
T {0.15 um2: threshold matching} 1650 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=MNHQB l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1920 -630 2 0 {name=p21 sig_type=std_logic lab=high_qb}
C {lab_pin.sym} 1880 -600 0 0 {name=p22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1920 -570 2 0 {name=p23 sig_type=std_logic lab=q}
C {lab_pin.sym} 1920 -600 2 0 {name=p24 sig_type=std_logic lab=vss}
T {source on the other node: no idle current} 1970 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=MNLQB l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -370 2 0 {name=p25 sig_type=std_logic lab=low_qb}
C {lab_pin.sym} 280 -340 0 0 {name=p26 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 -310 2 0 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -340 2 0 {name=p28 sig_type=std_logic lab=vss}
T {0.15 um2: threshold matching} 370 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -340 0 0 {name=MPLQB l=0.3u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 640 -370 2 0 {name=p29 sig_type=std_logic lab=q}
C {lab_pin.sym} 600 -340 0 0 {name=p30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 640 -310 2 0 {name=p31 sig_type=std_logic lab=low_qb}
C {lab_pin.sym} 640 -340 2 0 {name=p32 sig_type=std_logic lab=vdd}
T {source on the other node: no idle current} 690 -300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 940 -340 0 0 {name=XONE VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 -360 0 0 {name=p33 sig_type=std_logic lab=high_q}
C {lab_pin.sym} 880 -320 0 0 {name=p34 sig_type=std_logic lab=low_qb}
C {lab_pin.sym} 1000 -340 2 0 {name=p35 sig_type=std_logic lab=one}
T {q above high, qb below low} 900 -300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 1260 -340 0 0 {name=XZERO VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1200 -360 0 0 {name=p36 sig_type=std_logic lab=high_qb}
C {lab_pin.sym} 1200 -320 0 0 {name=p37 sig_type=std_logic lab=low_q}
C {lab_pin.sym} 1320 -340 2 0 {name=p38 sig_type=std_logic lab=zero}
T {mirror of XONE} 1220 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -340 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1600 -370 2 0 {name=p39 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 1560 -340 0 0 {name=p40 sig_type=std_logic lab=one}
C {lab_pin.sym} 1600 -310 2 0 {name=p41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -340 2 0 {name=p42 sig_type=std_logic lab=vss}
T {either polarity pulls stopb low alike} 1650 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -340 0 0 {name=MNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1920 -370 2 0 {name=p43 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 1880 -340 0 0 {name=p44 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1920 -310 2 0 {name=p45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -340 2 0 {name=p46 sig_type=std_logic lab=vss}
T {either polarity pulls stopb low alike} 1970 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -110 2 0 {name=p47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -80 0 0 {name=p48 sig_type=std_logic lab=one}
C {lab_pin.sym} 320 -50 2 0 {name=p49 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 320 -80 2 0 {name=p50 sig_type=std_logic lab=vdd}
T {stacks in both orders: no polarity skew} 370 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -80 0 0 {name=MPS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 640 -110 2 0 {name=p51 sig_type=std_logic lab=stack_a}
C {lab_pin.sym} 600 -80 0 0 {name=p52 sig_type=std_logic lab=zero}
C {lab_pin.sym} 640 -50 2 0 {name=p53 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 640 -80 2 0 {name=p54 sig_type=std_logic lab=vdd}
T {stacks in both orders: no polarity skew} 690 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -80 0 0 {name=MPS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 960 -110 2 0 {name=p55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -80 0 0 {name=p56 sig_type=std_logic lab=zero}
C {lab_pin.sym} 960 -50 2 0 {name=p57 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 960 -80 2 0 {name=p58 sig_type=std_logic lab=vdd}
T {stacks in both orders: no polarity skew} 1010 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -80 0 0 {name=MPS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 -110 2 0 {name=p59 sig_type=std_logic lab=stack_b}
C {lab_pin.sym} 1240 -80 0 0 {name=p60 sig_type=std_logic lab=one}
C {lab_pin.sym} 1280 -50 2 0 {name=p61 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 1280 -80 2 0 {name=p62 sig_type=std_logic lab=vdd}
T {stacks in both orders: no polarity skew} 1330 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1580 -80 0 0 {name=XSTOP VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 -80 0 0 {name=p63 sig_type=std_logic lab=stopb}
C {lab_pin.sym} 1620 -80 2 0 {name=p64 sig_type=std_logic lab=stop}
T {stop output} 1540 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1900 -80 0 0 {name=XBIT VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 -80 0 0 {name=p65 sig_type=std_logic lab=one}
C {lab_pin.sym} 1940 -80 2 0 {name=p66 sig_type=std_logic lab=bit}
T {bit output} 1860 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 180 0 0 {name=XBITD VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 180 0 0 {name=p67 sig_type=std_logic lab=zero}
C {lab_pin.sym} 340 180 2 0 {name=p68 sig_type=std_logic lab=zero_load}
T {dummy: equal load on zero} 260 220 0 0 0.2 0.2 {}
