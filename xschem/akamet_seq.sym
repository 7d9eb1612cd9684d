v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 300 -80 300 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 4 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=trim9 dir=in}
L 4 -100 60 -80 60 {}
T {trim9} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=trim8 dir=in}
L 4 -100 80 -80 80 {}
T {trim8} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=trim7 dir=in}
L 4 -100 100 -80 100 {}
T {trim7} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=trim6 dir=in}
L 4 -100 120 -80 120 {}
T {trim6} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=trim5 dir=in}
L 4 -100 140 -80 140 {}
T {trim5} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=trim4 dir=in}
L 4 -100 160 -80 160 {}
T {trim4} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=trim3 dir=in}
L 4 -100 180 -80 180 {}
T {trim3} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=trim2 dir=in}
L 4 -100 200 -80 200 {}
T {trim2} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=trim1 dir=in}
L 4 -100 220 -80 220 {}
T {trim1} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=trim0 dir=in}
L 4 -100 240 -80 240 {}
T {trim0} -75 234 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=eq dir=out}
L 4 100 0 80 0 {}
T {eq} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=eqb dir=out}
L 4 100 20 80 20 {}
T {eqb} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=inj dir=out}
L 4 100 40 80 40 {}
T {inj} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=start dir=out}
L 4 100 60 80 60 {}
T {start} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=startb dir=out}
L 4 100 80 80 80 {}
T {startb} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=tcode9 dir=out}
L 4 100 100 80 100 {}
T {tcode9} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=tcode8 dir=out}
L 4 100 120 80 120 {}
T {tcode8} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=tcode7 dir=out}
L 4 100 140 80 140 {}
T {tcode7} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=tcode6 dir=out}
L 4 100 160 80 160 {}
T {tcode6} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=tcode5 dir=out}
L 4 100 180 80 180 {}
T {tcode5} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=tcode4 dir=out}
L 4 100 200 80 200 {}
T {tcode4} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=tcode3 dir=out}
L 4 100 220 80 220 {}
T {tcode3} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=tcode2 dir=out}
L 4 100 240 80 240 {}
T {tcode2} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=tcode1 dir=out}
L 4 100 260 80 260 {}
T {tcode1} 75 254 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=tcode0 dir=out}
L 4 100 280 80 280 {}
T {tcode0} 75 274 0 1 0.15 0.15 {}
T {@symname} -60 305 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
