v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist toubal_rx"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 80 0 100 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=rfin dir=inout sim_pinnumber=1}
B 5 -142.5 -62.5 -137.5 -57.5 {name=loip dir=inout sim_pinnumber=2}
B 5 -142.5 -42.5 -137.5 -37.5 {name=loqp dir=inout sim_pinnumber=3}
B 5 -142.5 -22.5 -137.5 -17.5 {name=loin dir=inout sim_pinnumber=4}
B 5 -142.5 -2.5 -137.5 2.5 {name=loqn dir=inout sim_pinnumber=5}
B 5 137.5 -42.5 142.5 -37.5 {name=ifip dir=inout sim_pinnumber=6}
B 5 137.5 -22.5 142.5 -17.5 {name=ifin dir=inout sim_pinnumber=7}
B 5 137.5 -2.5 142.5 2.5 {name=ifqp dir=inout sim_pinnumber=8}
B 5 137.5 17.5 142.5 22.5 {name=ifqn dir=inout sim_pinnumber=9}
B 5 -142.5 17.5 -137.5 22.5 {name=gr dir=inout sim_pinnumber=10}
B 5 -142.5 37.5 -137.5 42.5 {name=byp dir=inout sim_pinnumber=11}
B 5 -142.5 57.5 -137.5 62.5 {name=en dir=inout sim_pinnumber=12}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=13}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=14}
T {rfin} -115 -86 0 0 0.2 0.2 {}
T {loip} -115 -66 0 0 0.2 0.2 {}
T {loqp} -115 -46 0 0 0.2 0.2 {}
T {loin} -115 -26 0 0 0.2 0.2 {}
T {loqn} -115 -6 0 0 0.2 0.2 {}
T {ifip} 115 -46 0 1 0.2 0.2 {}
T {ifin} 115 -26 0 1 0.2 0.2 {}
T {ifqp} 115 -6 0 1 0.2 0.2 {}
T {ifqn} 115 14 0 1 0.2 0.2 {}
T {gr} -115 14 0 0 0.2 0.2 {}
T {byp} -115 34 0 0 0.2 0.2 {}
T {en} -115 54 0 0 0.2 0.2 {}
T {vdd} 5 -98 0 0 0.2 0.2 {}
T {vss} 5 64 0 0 0.2 0.2 {}
T {toubal_rx} -40 -20 0 0 0.4 0.4 {}
T {@name} -40 10 0 0 0.3 0.3 {}
