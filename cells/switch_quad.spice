* switch_quad

.subckt switch_quad in_p in_n lo_p lo_n out_p out_n vss
* about 0.3 mA through a switch that is on and 0.15 mA each at the crossing (tt); 5 um fingers keep gate resistance low
xm1 out_p lo_p in_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm2 out_n lo_n in_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm3 out_n lo_p in_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm4 out_p lo_n in_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends switch_quad
