v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 0 {name=p1000 lab=vdd}
C {iopin.sym} 40 -570 0 0 {name=p1001 lab=vss}
C {ipin.sym} 40 -540 0 0 {name=p1002 lab=eq}
C {ipin.sym} 40 -510 0 0 {name=p1003 lab=inj}
C {ipin.sym} 40 -480 0 0 {name=p1004 lab=tcode9}
C {ipin.sym} 40 -450 0 0 {name=p1005 lab=tcode8}
C {ipin.sym} 40 -420 0 0 {name=p1006 lab=tcode7}
C {ipin.sym} 40 -390 0 0 {name=p1007 lab=tcode6}
C {ipin.sym} 40 -360 0 0 {name=p1008 lab=tcode5}
C {ipin.sym} 40 -330 0 0 {name=p1009 lab=tcode4}
C {ipin.sym} 40 -300 0 0 {name=p1010 lab=tcode3}
C {ipin.sym} 40 -270 0 0 {name=p1011 lab=tcode2}
C {ipin.sym} 40 -240 0 0 {name=p1012 lab=tcode1}
C {ipin.sym} 40 -210 0 0 {name=p1013 lab=tcode0}
C {iopin.sym} 40 -180 0 0 {name=p1014 lab=q}
C {iopin.sym} 40 -150 0 0 {name=p1015 lab=qb}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 300 -600 0 0 {name=XD9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 -600 0 0 {name=p1 sig_type=std_logic lab=tcode9}
C {lab_pin.sym} 340 -600 2 0 {name=p2 sig_type=std_logic lab=plate9}
T {buf_8: 16 units settle alike} 260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -600 0 0 {name=C9_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -630 2 0 {name=p3 sig_type=std_logic lab=dac}
C {lab_pin.sym} 620 -570 2 0 {name=p4 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 -600 0 0 {name=C9_1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -630 2 0 {name=p5 sig_type=std_logic lab=dac}
C {lab_pin.sym} 940 -570 2 0 {name=p6 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 980 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -600 0 0 {name=C9_2 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -630 2 0 {name=p7 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1260 -570 2 0 {name=p8 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 1300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 -600 0 0 {name=C9_3 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 -630 2 0 {name=p9 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1580 -570 2 0 {name=p10 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 1620 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -600 0 0 {name=C9_4 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -630 2 0 {name=p11 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1900 -570 2 0 {name=p12 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 1940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -340 0 0 {name=C9_5 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -370 2 0 {name=p13 sig_type=std_logic lab=dac}
C {lab_pin.sym} 300 -310 2 0 {name=p14 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 340 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -340 0 0 {name=C9_6 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -370 2 0 {name=p15 sig_type=std_logic lab=dac}
C {lab_pin.sym} 620 -310 2 0 {name=p16 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 660 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 -340 0 0 {name=C9_7 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -370 2 0 {name=p17 sig_type=std_logic lab=dac}
C {lab_pin.sym} 940 -310 2 0 {name=p18 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 980 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -340 0 0 {name=C9_8 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -370 2 0 {name=p19 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1260 -310 2 0 {name=p20 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 1300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 -340 0 0 {name=C9_9 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 -370 2 0 {name=p21 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1580 -310 2 0 {name=p22 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 1620 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -340 0 0 {name=C9_10 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -370 2 0 {name=p23 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1900 -310 2 0 {name=p24 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 1940 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -80 0 0 {name=C9_11 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -110 2 0 {name=p25 sig_type=std_logic lab=dac}
C {lab_pin.sym} 300 -50 2 0 {name=p26 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -80 0 0 {name=C9_12 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -110 2 0 {name=p27 sig_type=std_logic lab=dac}
C {lab_pin.sym} 620 -50 2 0 {name=p28 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 -80 0 0 {name=C9_13 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -110 2 0 {name=p29 sig_type=std_logic lab=dac}
C {lab_pin.sym} 940 -50 2 0 {name=p30 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 980 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -80 0 0 {name=C9_14 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -110 2 0 {name=p31 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1260 -50 2 0 {name=p32 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 1300 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 -80 0 0 {name=C9_15 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 -110 2 0 {name=p33 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1580 -50 2 0 {name=p34 sig_type=std_logic lab=plate9}
T {28 um2 unit: msb matching} 1620 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1900 -80 0 0 {name=XD8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 -80 0 0 {name=p35 sig_type=std_logic lab=tcode8}
C {lab_pin.sym} 1940 -80 2 0 {name=p36 sig_type=std_logic lab=plate8}
T {buf_4: 8 units settle alike} 1860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 180 0 0 {name=C8_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 150 2 0 {name=p37 sig_type=std_logic lab=dac}
C {lab_pin.sym} 300 210 2 0 {name=p38 sig_type=std_logic lab=plate8}
T {28 um2 unit: msb matching} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 180 0 0 {name=C8_1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 150 2 0 {name=p39 sig_type=std_logic lab=dac}
C {lab_pin.sym} 620 210 2 0 {name=p40 sig_type=std_logic lab=plate8}
T {28 um2 unit: msb matching} 660 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 180 0 0 {name=C8_2 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 150 2 0 {name=p41 sig_type=std_logic lab=dac}
C {lab_pin.sym} 940 210 2 0 {name=p42 sig_type=std_logic lab=plate8}
T {28 um2 unit: msb matching} 980 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 180 0 0 {name=C8_3 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 150 2 0 {name=p43 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1260 210 2 0 {name=p44 sig_type=std_logic lab=plate8}
T {28 um2 unit: msb matching} 1300 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 180 0 0 {name=C8_4 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 150 2 0 {name=p45 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1580 210 2 0 {name=p46 sig_type=std_logic lab=plate8}
T {28 um2 unit: msb matching} 1620 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 180 0 0 {name=C8_5 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 150 2 0 {name=p47 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1900 210 2 0 {name=p48 sig_type=std_logic lab=plate8}
T {28 um2 unit: msb matching} 1940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 440 0 0 {name=C8_6 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 410 2 0 {name=p49 sig_type=std_logic lab=dac}
C {lab_pin.sym} 300 470 2 0 {name=p50 sig_type=std_logic lab=plate8}
T {28 um2 unit: msb matching} 340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 440 0 0 {name=C8_7 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 410 2 0 {name=p51 sig_type=std_logic lab=dac}
C {lab_pin.sym} 620 470 2 0 {name=p52 sig_type=std_logic lab=plate8}
T {28 um2 unit: msb matching} 660 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 940 440 0 0 {name=XD7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 440 0 0 {name=p53 sig_type=std_logic lab=tcode7}
C {lab_pin.sym} 980 440 2 0 {name=p54 sig_type=std_logic lab=plate7}
T {buf_2: 4 units settle alike} 900 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 440 0 0 {name=C7_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 410 2 0 {name=p55 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1260 470 2 0 {name=p56 sig_type=std_logic lab=plate7}
T {28 um2 unit: msb matching} 1300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 440 0 0 {name=C7_1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 410 2 0 {name=p57 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1580 470 2 0 {name=p58 sig_type=std_logic lab=plate7}
T {28 um2 unit: msb matching} 1620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 440 0 0 {name=C7_2 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 410 2 0 {name=p59 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1900 470 2 0 {name=p60 sig_type=std_logic lab=plate7}
T {28 um2 unit: msb matching} 1940 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=C7_3 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 2 0 {name=p61 sig_type=std_logic lab=dac}
C {lab_pin.sym} 300 730 2 0 {name=p62 sig_type=std_logic lab=plate7}
T {28 um2 unit: msb matching} 340 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 620 700 0 0 {name=XD6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 700 0 0 {name=p63 sig_type=std_logic lab=tcode6}
C {lab_pin.sym} 660 700 2 0 {name=p64 sig_type=std_logic lab=plate6}
T {buf_1: 2 units settle alike} 580 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 700 0 0 {name=C6_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 670 2 0 {name=p65 sig_type=std_logic lab=dac}
C {lab_pin.sym} 940 730 2 0 {name=p66 sig_type=std_logic lab=plate6}
T {28 um2 unit: msb matching} 980 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 700 0 0 {name=C6_1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 670 2 0 {name=p67 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1260 730 2 0 {name=p68 sig_type=std_logic lab=plate6}
T {28 um2 unit: msb matching} 1300 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1580 700 0 0 {name=XD5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 700 0 0 {name=p69 sig_type=std_logic lab=tcode5}
C {lab_pin.sym} 1620 700 2 0 {name=p70 sig_type=std_logic lab=plate5}
T {buf_1: 1 units settle alike} 1540 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 700 0 0 {name=C5_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 670 2 0 {name=p71 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1900 730 2 0 {name=p72 sig_type=std_logic lab=plate5}
T {28 um2 unit: msb matching} 1940 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 300 960 0 0 {name=XD4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 960 0 0 {name=p73 sig_type=std_logic lab=tcode4}
C {lab_pin.sym} 340 960 2 0 {name=p74 sig_type=std_logic lab=plate4}
T {buf_8: 16 units settle alike} 260 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 960 0 0 {name=C4_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 930 2 0 {name=p75 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 620 990 2 0 {name=p76 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 660 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 960 0 0 {name=C4_1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 930 2 0 {name=p77 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 940 990 2 0 {name=p78 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 980 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=C4_2 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 930 2 0 {name=p79 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1260 990 2 0 {name=p80 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 1300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 960 0 0 {name=C4_3 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 930 2 0 {name=p81 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1580 990 2 0 {name=p82 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 1620 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 960 0 0 {name=C4_4 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 930 2 0 {name=p83 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1900 990 2 0 {name=p84 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 1940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1220 0 0 {name=C4_5 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1190 2 0 {name=p85 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 300 1250 2 0 {name=p86 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 340 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1220 0 0 {name=C4_6 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1190 2 0 {name=p87 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 620 1250 2 0 {name=p88 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 1220 0 0 {name=C4_7 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 1190 2 0 {name=p89 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 940 1250 2 0 {name=p90 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 980 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1220 0 0 {name=C4_8 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1190 2 0 {name=p91 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1260 1250 2 0 {name=p92 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 1300 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 1220 0 0 {name=C4_9 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1190 2 0 {name=p93 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1580 1250 2 0 {name=p94 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 1620 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1220 0 0 {name=C4_10 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1190 2 0 {name=p95 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1900 1250 2 0 {name=p96 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 1940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1480 0 0 {name=C4_11 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1450 2 0 {name=p97 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 300 1510 2 0 {name=p98 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 340 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1480 0 0 {name=C4_12 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1450 2 0 {name=p99 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 620 1510 2 0 {name=p100 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 660 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 1480 0 0 {name=C4_13 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 1450 2 0 {name=p101 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 940 1510 2 0 {name=p102 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 980 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1480 0 0 {name=C4_14 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1450 2 0 {name=p103 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1260 1510 2 0 {name=p104 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 1300 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 1480 0 0 {name=C4_15 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1450 2 0 {name=p105 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1580 1510 2 0 {name=p106 sig_type=std_logic lab=plate4}
T {28 um2 unit: msb matching} 1620 1520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1900 1480 0 0 {name=XD3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 1480 0 0 {name=p107 sig_type=std_logic lab=tcode3}
C {lab_pin.sym} 1940 1480 2 0 {name=p108 sig_type=std_logic lab=plate3}
T {buf_4: 8 units settle alike} 1860 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1740 0 0 {name=C3_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1710 2 0 {name=p109 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 300 1770 2 0 {name=p110 sig_type=std_logic lab=plate3}
T {28 um2 unit: msb matching} 340 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1740 0 0 {name=C3_1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1710 2 0 {name=p111 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 620 1770 2 0 {name=p112 sig_type=std_logic lab=plate3}
T {28 um2 unit: msb matching} 660 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 1740 0 0 {name=C3_2 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 1710 2 0 {name=p113 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 940 1770 2 0 {name=p114 sig_type=std_logic lab=plate3}
T {28 um2 unit: msb matching} 980 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1740 0 0 {name=C3_3 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1710 2 0 {name=p115 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1260 1770 2 0 {name=p116 sig_type=std_logic lab=plate3}
T {28 um2 unit: msb matching} 1300 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 1740 0 0 {name=C3_4 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1710 2 0 {name=p117 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1580 1770 2 0 {name=p118 sig_type=std_logic lab=plate3}
T {28 um2 unit: msb matching} 1620 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1740 0 0 {name=C3_5 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1710 2 0 {name=p119 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1900 1770 2 0 {name=p120 sig_type=std_logic lab=plate3}
T {28 um2 unit: msb matching} 1940 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=C3_6 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1970 2 0 {name=p121 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 300 2030 2 0 {name=p122 sig_type=std_logic lab=plate3}
T {28 um2 unit: msb matching} 340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 2000 0 0 {name=C3_7 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 1970 2 0 {name=p123 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 620 2030 2 0 {name=p124 sig_type=std_logic lab=plate3}
T {28 um2 unit: msb matching} 660 2040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 940 2000 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 2000 0 0 {name=p125 sig_type=std_logic lab=tcode2}
C {lab_pin.sym} 980 2000 2 0 {name=p126 sig_type=std_logic lab=plate2}
T {buf_2: 4 units settle alike} 900 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2000 0 0 {name=C2_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1970 2 0 {name=p127 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1260 2030 2 0 {name=p128 sig_type=std_logic lab=plate2}
T {28 um2 unit: msb matching} 1300 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 2000 0 0 {name=C2_1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1970 2 0 {name=p129 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1580 2030 2 0 {name=p130 sig_type=std_logic lab=plate2}
T {28 um2 unit: msb matching} 1620 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 2000 0 0 {name=C2_2 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1970 2 0 {name=p131 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1900 2030 2 0 {name=p132 sig_type=std_logic lab=plate2}
T {28 um2 unit: msb matching} 1940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2260 0 0 {name=C2_3 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2230 2 0 {name=p133 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 300 2290 2 0 {name=p134 sig_type=std_logic lab=plate2}
T {28 um2 unit: msb matching} 340 2300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 620 2260 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 2260 0 0 {name=p135 sig_type=std_logic lab=tcode1}
C {lab_pin.sym} 660 2260 2 0 {name=p136 sig_type=std_logic lab=plate1}
T {buf_1: 2 units settle alike} 580 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 2260 0 0 {name=C1_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 2230 2 0 {name=p137 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 940 2290 2 0 {name=p138 sig_type=std_logic lab=plate1}
T {28 um2 unit: msb matching} 980 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2260 0 0 {name=C1_1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2230 2 0 {name=p139 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1260 2290 2 0 {name=p140 sig_type=std_logic lab=plate1}
T {28 um2 unit: msb matching} 1300 2300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1580 2260 0 0 {name=XD0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 2260 0 0 {name=p141 sig_type=std_logic lab=tcode0}
C {lab_pin.sym} 1620 2260 2 0 {name=p142 sig_type=std_logic lab=plate0}
T {buf_1: 1 units settle alike} 1540 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 2260 0 0 {name=C0_0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 2230 2 0 {name=p143 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1900 2290 2 0 {name=p144 sig_type=std_logic lab=plate0}
T {28 um2 unit: msb matching} 1940 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2520 0 0 {name=CT model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2490 2 0 {name=p145 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 300 2550 2 0 {name=p146 sig_type=std_logic lab=vss}
T {unit: lsb side totals 32} 340 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 2520 0 0 {name=CA0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 2490 2 0 {name=p147 sig_type=std_logic lab=dac}
C {lab_pin.sym} 620 2550 2 0 {name=p148 sig_type=std_logic lab=vss}
T {unit: full scale 0.94 vdd, dac below vdd} 660 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 2520 0 0 {name=CA1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 2490 2 0 {name=p149 sig_type=std_logic lab=dac}
C {lab_pin.sym} 940 2550 2 0 {name=p150 sig_type=std_logic lab=vss}
T {unit: full scale 0.94 vdd, dac below vdd} 980 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2520 0 0 {name=CB model=cap_cmim w=5.3e-6 l=5.475e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2490 2 0 {name=p151 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1260 2550 2 0 {name=p152 sig_type=std_logic lab=lsb}
T {32/31 unit: bridge} 1300 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2520 0 0 {name=MNRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1600 2490 2 0 {name=p153 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1560 2520 0 0 {name=p154 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1600 2550 2 0 {name=p155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 2520 2 0 {name=p156 sig_type=std_logic lab=vss}
T {small: low junction on top node} 1650 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2520 0 0 {name=MNRL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1920 2490 2 0 {name=p157 sig_type=std_logic lab=lsb}
C {lab_pin.sym} 1880 2520 0 0 {name=p158 sig_type=std_logic lab=eq}
C {lab_pin.sym} 1920 2550 2 0 {name=p159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2520 2 0 {name=p160 sig_type=std_logic lab=vss}
T {small: low junction on top node} 1970 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2780 0 0 {name=MNRU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 2750 2 0 {name=p161 sig_type=std_logic lab=half}
C {lab_pin.sym} 280 2780 0 0 {name=p162 sig_type=std_logic lab=eq}
C {lab_pin.sym} 320 2810 2 0 {name=p163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2780 2 0 {name=p164 sig_type=std_logic lab=vss}
T {small: low junction on top node} 370 2820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 620 2780 0 0 {name=XDH VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 2780 0 0 {name=p165 sig_type=std_logic lab=inj}
C {lab_pin.sym} 660 2780 2 0 {name=p166 sig_type=std_logic lab=plateh}
T {buf_1: as the 2-unit bits} 580 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 2780 0 0 {name=CH0 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 2750 2 0 {name=p167 sig_type=std_logic lab=half}
C {lab_pin.sym} 940 2810 2 0 {name=p168 sig_type=std_logic lab=plateh}
T {unit: half-scale dummy, driven} 980 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2780 0 0 {name=CH1 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2750 2 0 {name=p169 sig_type=std_logic lab=half}
C {lab_pin.sym} 1260 2810 2 0 {name=p170 sig_type=std_logic lab=plateh}
T {unit: half-scale dummy, driven} 1300 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 2780 0 0 {name=CH2 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 2750 2 0 {name=p171 sig_type=std_logic lab=half}
C {lab_pin.sym} 1580 2810 2 0 {name=p172 sig_type=std_logic lab=vss}
T {unit: half-scale dummy, grounded} 1620 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 2780 0 0 {name=CH3 model=cap_cmim w=5.3e-6 l=5.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 2750 2 0 {name=p173 sig_type=std_logic lab=half}
C {lab_pin.sym} 1900 2810 2 0 {name=p174 sig_type=std_logic lab=vss}
T {unit: half-scale dummy, grounded} 1940 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 3040 0 0 {name=CHT model=cap_cmim w=2.29e-6 l=2.29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3010 2 0 {name=p175 sig_type=std_logic lab=half}
C {lab_pin.sym} 300 3070 2 0 {name=p176 sig_type=std_logic lab=vss}
T {8.2 fF: dummy scaled as the dac} 340 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 3040 0 0 {name=CCQ model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 3010 2 0 {name=p177 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 3070 2 0 {name=p178 sig_type=std_logic lab=dac}
T {smallest cmim over the 1.3 um2 area rule: lsb near 38 uv} 660 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 3040 0 0 {name=CCQB model=cap_cmim w=1.14e-6 l=1.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 3010 2 0 {name=p179 sig_type=std_logic lab=qb}
C {lab_pin.sym} 940 3070 2 0 {name=p180 sig_type=std_logic lab=half}
T {as ccq, dummy side} 980 3080 0 0 0.2 0.2 {}
