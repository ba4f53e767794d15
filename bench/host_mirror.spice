* host's reference current source, a pfet_01v8 mirror from the host supply
.subckt host_mirror supply ibias current=100u
iref gate 0 {current}
xdiode gate gate supply supply sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xoutput ibias gate supply supply sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
.ends host_mirror
