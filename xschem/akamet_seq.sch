v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer} -40 -60 0 0 0.3 0.3 {}
T {d1 and d2, one cell type} 160 -60 0 0 0.3 0.3 {}
T {inj and start} 590 -60 0 0 0.3 0.3 {}
T {eq after inj and start} 840 -60 0 0 0.3 0.3 {}
T {trim gated by inj} 1140 -60 0 0 0.3 0.3 {}
T {wire estimates} 1580 -60 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 90 0 0 {name=p4 lab=trim9}
C {ipin.sym} -400 120 0 0 {name=p5 lab=trim8}
C {ipin.sym} -400 150 0 0 {name=p6 lab=trim7}
C {ipin.sym} -400 180 0 0 {name=p7 lab=trim6}
C {ipin.sym} -400 210 0 0 {name=p8 lab=trim5}
C {ipin.sym} -400 240 0 0 {name=p9 lab=trim4}
C {ipin.sym} -400 270 0 0 {name=p10 lab=trim3}
C {ipin.sym} -400 300 0 0 {name=p11 lab=trim2}
C {ipin.sym} -400 330 0 0 {name=p12 lab=trim1}
C {ipin.sym} -400 360 0 0 {name=p13 lab=trim0}
C {opin.sym} 2400 0 0 0 {name=p14 lab=eq}
C {opin.sym} 2400 30 0 0 {name=p15 lab=eqb}
C {opin.sym} 2400 60 0 0 {name=p16 lab=inj}
C {opin.sym} 2400 90 0 0 {name=p17 lab=start}
C {opin.sym} 2400 120 0 0 {name=p18 lab=startb}
C {opin.sym} 2400 150 0 0 {name=p19 lab=tcode9}
C {opin.sym} 2400 180 0 0 {name=p20 lab=tcode8}
C {opin.sym} 2400 210 0 0 {name=p21 lab=tcode7}
C {opin.sym} 2400 240 0 0 {name=p22 lab=tcode6}
C {opin.sym} 2400 270 0 0 {name=p23 lab=tcode5}
C {opin.sym} 2400 300 0 0 {name=p24 lab=tcode4}
C {opin.sym} 2400 330 0 0 {name=p25 lab=tcode3}
C {opin.sym} 2400 360 0 0 {name=p26 lab=tcode2}
C {opin.sym} 2400 390 0 0 {name=p27 lab=tcode1}
C {opin.sym} 2400 420 0 0 {name=p28 lab=tcode0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=clkbuf}
T {buf_1: one load on the clk pin} -40 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 120 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 120 0 0 {name=l3 sig_type=std_logic lab=clkbuf}
C {lab_pin.sym} 40 120 0 1 {name=l4 sig_type=std_logic lab=active}
T {inv_2: chain, two nands, nor3} -40 165 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 0 0 0 {name=l5 sig_type=std_logic lab=active}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=late1a}
T {sd3: 0.31 ns at ff} 160 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 120 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 120 0 0 {name=l7 sig_type=std_logic lab=late1a}
C {lab_pin.sym} 240 120 0 1 {name=l8 sig_type=std_logic lab=late1}
T {2 x sd3: d1 0.59 ns at ff} 160 165 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 0 0 0 {name=l9 sig_type=std_logic lab=late1}
C {lab_pin.sym} 440 0 0 1 {name=l10 sig_type=std_logic lab=late2a}
T {sd3: same cell as d1} 360 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 120 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 120 0 0 {name=l11 sig_type=std_logic lab=late2a}
C {lab_pin.sym} 440 120 0 1 {name=l12 sig_type=std_logic lab=late2b}
T {sd3: same cell as d1} 360 165 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 240 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 240 0 0 {name=l13 sig_type=std_logic lab=late2b}
C {lab_pin.sym} 440 240 0 1 {name=l14 sig_type=std_logic lab=late2c}
T {sd3: same cell as d1} 360 285 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 360 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 360 0 0 {name=l15 sig_type=std_logic lab=late2c}
C {lab_pin.sym} 440 360 0 1 {name=l16 sig_type=std_logic lab=late2}
T {4 x sd3: d2 1.2 ns at ff} 360 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 650 0 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 590 -20 0 0 {name=l17 sig_type=std_logic lab=active}
C {lab_pin.sym} 590 20 0 0 {name=l18 sig_type=std_logic lab=late1}
C {lab_pin.sym} 710 0 0 1 {name=l19 sig_type=std_logic lab=injn}
T {nand2_1: minimum, one inverter load} 610 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 150 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 150 0 0 {name=l20 sig_type=std_logic lab=injn}
C {lab_pin.sym} 690 150 0 1 {name=l21 sig_type=std_logic lab=inj}
T {inv_4: 10 gates and the half-step buffer} 610 195 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 650 300 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 590 280 0 0 {name=l22 sig_type=std_logic lab=active}
C {lab_pin.sym} 590 320 0 0 {name=l23 sig_type=std_logic lab=late2}
C {lab_pin.sym} 710 300 0 1 {name=l24 sig_type=std_logic lab=startn}
T {nand2_1: minimum, one inverter load} 610 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 450 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 450 0 0 {name=l25 sig_type=std_logic lab=startn}
C {lab_pin.sym} 690 450 0 1 {name=l26 sig_type=std_logic lab=start}
T {inv_4: footer, ring nand, clear, 15 fF} 610 495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 650 600 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 600 0 0 {name=l27 sig_type=std_logic lab=start}
C {lab_pin.sym} 690 600 0 1 {name=l28 sig_type=std_logic lab=startb}
T {inv_4: 4 um header gate} 610 645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 900 0 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -40 0 0 {name=l29 sig_type=std_logic lab=active}
C {lab_pin.sym} 840 0 0 0 {name=l30 sig_type=std_logic lab=inj}
C {lab_pin.sym} 840 40 0 0 {name=l31 sig_type=std_logic lab=start}
C {lab_pin.sym} 960 0 0 1 {name=l32 sig_type=std_logic lab=eqi}
T {nor3_1: minimum, eq waits for inj and start} 860 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 150 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 150 0 0 {name=l33 sig_type=std_logic lab=eqi}
C {lab_pin.sym} 940 150 0 1 {name=l34 sig_type=std_logic lab=eqb}
T {inv_2: six 0.5 um pmos gates} 860 195 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 300 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 300 0 0 {name=l35 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 940 300 0 1 {name=l36 sig_type=std_logic lab=eq}
T {inv_2: nine nmos gates, 8 fF} 860 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 0 0 0 {name=x17 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -20 0 0 {name=l37 sig_type=std_logic lab=trim9}
C {lab_pin.sym} 1140 20 0 0 {name=l38 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 0 0 1 {name=l39 sig_type=std_logic lab=tcode9}
T {and2_1: one plate buffer input} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 150 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 130 0 0 {name=l40 sig_type=std_logic lab=trim8}
C {lab_pin.sym} 1140 170 0 0 {name=l41 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 150 0 1 {name=l42 sig_type=std_logic lab=tcode8}
T {and2_1: one plate buffer input} 1160 195 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 300 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 280 0 0 {name=l43 sig_type=std_logic lab=trim7}
C {lab_pin.sym} 1140 320 0 0 {name=l44 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 300 0 1 {name=l45 sig_type=std_logic lab=tcode7}
T {and2_1: one plate buffer input} 1160 345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 450 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 430 0 0 {name=l46 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1140 470 0 0 {name=l47 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 450 0 1 {name=l48 sig_type=std_logic lab=tcode6}
T {and2_1: one plate buffer input} 1160 495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 600 0 0 {name=x21 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 580 0 0 {name=l49 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 1140 620 0 0 {name=l50 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 600 0 1 {name=l51 sig_type=std_logic lab=tcode5}
T {and2_1: one plate buffer input} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 750 0 0 {name=x22 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 730 0 0 {name=l52 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1140 770 0 0 {name=l53 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 750 0 1 {name=l54 sig_type=std_logic lab=tcode4}
T {and2_1: one plate buffer input} 1160 795 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 900 0 0 {name=x23 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 880 0 0 {name=l55 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1140 920 0 0 {name=l56 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 900 0 1 {name=l57 sig_type=std_logic lab=tcode3}
T {and2_1: one plate buffer input} 1160 945 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 1050 0 0 {name=x24 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 1030 0 0 {name=l58 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1140 1070 0 0 {name=l59 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 1050 0 1 {name=l60 sig_type=std_logic lab=tcode2}
T {and2_1: one plate buffer input} 1160 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 1200 0 0 {name=x25 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 1180 0 0 {name=l61 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1140 1220 0 0 {name=l62 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 1200 0 1 {name=l63 sig_type=std_logic lab=tcode1}
T {and2_1: one plate buffer input} 1160 1245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 1350 0 0 {name=x26 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 1330 0 0 {name=l64 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1140 1370 0 0 {name=l65 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1260 1350 0 1 {name=l66 sig_type=std_logic lab=tcode0}
T {and2_1: one plate buffer input} 1160 1395 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=Cw1 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -30 0 0 {name=l67 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1600 30 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate} 1615 -10 0 0 0.2 0.2 {}
C {capa.sym} 1600 150 0 0 {name=Cw2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 120 0 0 {name=l69 sig_type=std_logic lab=start}
C {lab_pin.sym} 1600 180 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate} 1615 140 0 0 0.2 0.2 {}
C {capa.sym} 1600 300 0 0 {name=Cw3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 270 0 0 {name=l71 sig_type=std_logic lab=startb}
C {lab_pin.sym} 1600 330 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire estimate} 1615 290 0 0 0.2 0.2 {}
C {capa.sym} 1600 450 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 420 0 0 {name=l73 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1600 480 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire estimate} 1615 440 0 0 0.2 0.2 {}
C {capa.sym} 1600 600 0 0 {name=Cw5 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 570 0 0 {name=l75 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 1600 630 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire estimate} 1615 590 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 0 {name=l77 sig_type=std_logic lab=tcode9}
C {lab_pin.sym} 1800 30 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire estimate} 1815 -10 0 0 0.2 0.2 {}
C {capa.sym} 1800 150 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 120 0 0 {name=l79 sig_type=std_logic lab=tcode8}
C {lab_pin.sym} 1800 180 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire estimate} 1815 140 0 0 0.2 0.2 {}
C {capa.sym} 1800 300 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 270 0 0 {name=l81 sig_type=std_logic lab=tcode7}
C {lab_pin.sym} 1800 330 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wire estimate} 1815 290 0 0 0.2 0.2 {}
C {capa.sym} 1800 450 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 420 0 0 {name=l83 sig_type=std_logic lab=tcode6}
C {lab_pin.sym} 1800 480 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wire estimate} 1815 440 0 0 0.2 0.2 {}
C {capa.sym} 1800 600 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 570 0 0 {name=l85 sig_type=std_logic lab=tcode5}
C {lab_pin.sym} 1800 630 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wire estimate} 1815 590 0 0 0.2 0.2 {}
C {capa.sym} 1800 750 0 0 {name=Cw11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 720 0 0 {name=l87 sig_type=std_logic lab=tcode4}
C {lab_pin.sym} 1800 780 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire estimate} 1815 740 0 0 0.2 0.2 {}
C {capa.sym} 1800 900 0 0 {name=Cw12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 870 0 0 {name=l89 sig_type=std_logic lab=tcode3}
C {lab_pin.sym} 1800 930 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire estimate} 1815 890 0 0 0.2 0.2 {}
C {capa.sym} 1800 1050 0 0 {name=Cw13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1020 0 0 {name=l91 sig_type=std_logic lab=tcode2}
C {lab_pin.sym} 1800 1080 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wire estimate} 1815 1040 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=Cw14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1170 0 0 {name=l93 sig_type=std_logic lab=tcode1}
C {lab_pin.sym} 1800 1230 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire estimate} 1815 1190 0 0 0.2 0.2 {}
C {capa.sym} 1800 1350 0 0 {name=Cw15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1320 0 0 {name=l95 sig_type=std_logic lab=tcode0}
C {lab_pin.sym} 1800 1380 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire estimate} 1815 1340 0 0 0.2 0.2 {}
