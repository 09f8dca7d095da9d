* barreg_outlatch
.subckt barreg_outlatch d lat lat_n q vdd vss

* input transmission gate, open while lat is high
xtn d lat m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ passes the rising sense edge with the pmos
xtp d lat_n m vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ as xtn

* storage inverter
xip mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.18 ad=0.3 as=0.3 pd=2.68 ps=2.68 $ drives the output buffer
xin mb m vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its fall turns the output pull-up on, which is the read edge

* clocked feedback, on while lat is low
xfp1 f1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.52 l=0.18 ad=0.149 as=0.078 pd=1.62 ps=1.34 $ minimum, off while the gate is open
xfp2 m lat f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=1.14 ps=1.42 $ as xfp1
xfn2 m lat_n f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=1.14 $ as xfp1
xfn1 f2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=1.14 ps=1.42 $ as xfp1

* output buffer
xop q mb vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ drives about 25 fF of pin, load and checker input
xon q mb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos, balanced edges
.ends barreg_outlatch
