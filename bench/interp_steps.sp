Interpolator step testbench

* source buffer, a kit inverter pair
.subckt srcbuf in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends srcbuf

* weight-clock gate on a and b, as in cdl
.subckt gateload a b vdd vss
xpa nab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb nab b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xna1 nab a m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42
xnb1 m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3
xnb2 nab b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42
xna2 m2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3
.ends gateload

* weight line drivers, as in cdl
.subckt wdrive level w wn vdd vss
xn1 wn level vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp1 wn level vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xn2 w wn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xp2 w wn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
.ends wdrive

* Each copy holds one weight. Copies e0 to e8 turn a at unit 0 and b at unit 1 (even
* coarse code), copies o0 to o8 turn b at unit 1 and a at unit 2 (odd coarse code), so
* a and b are one coarse step apart at every corner.
vdd vdd 0 {vdd}
vss vss 0 0
vclk sclk vss pulse(0 {vdd} 200p 50p 50p 575p 1.25n)

* even code, weight 0 on b
rs_e0 sclk in_e0 100
xs_e0 in_e0 fin_e0 vdd vss srcbuf
xu0_e0 fin_e0 f1_e0 ra1_e0 a_e0 rb1_e0 b_e0 vdd vss vdd tap0_e0 vdd vss ldu
xu1_e0 f1_e0 f2_e0 vss ra1_e0 vdd rb1_e0 vss vdd vdd tap1_e0 vdd vss ldu
xu2_e0 f2_e0 f3_e0 vss ra2_e0 vdd rb2_e0 vss vss vdd tap2_e0 vdd vss ldu
xw0_e0 vss w0_e0 wn0_e0 vdd vss wdrive
xw1_e0 vss w1_e0 wn1_e0 vdd vss wdrive
xw2_e0 vss w2_e0 wn2_e0 vdd vss wdrive
xw3_e0 vss w3_e0 wn3_e0 vdd vss wdrive
xw4_e0 vss w4_e0 wn4_e0 vdd vss wdrive
xw5_e0 vss w5_e0 wn5_e0 vdd vss wdrive
xw6_e0 vss w6_e0 wn6_e0 vdd vss wdrive
xw7_e0 vss w7_e0 wn7_e0 vdd vss wdrive
xi_e0 a_e0 b_e0 w0_e0 w1_e0 w2_e0 w3_e0 w4_e0 w5_e0 w6_e0 w7_e0 wn0_e0 wn1_e0 wn2_e0 wn3_e0 wn4_e0 wn5_e0 wn6_e0 wn7_e0 y_e0 vdd vss interp
xg_e0 a_e0 b_e0 vdd vss gateload
xt_e0 y_e0 vss vdd vss chan_e0 rx_e0 vdd vss txdrv
xcchan_e0 chan_e0 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* even code, weight 1 on b
rs_e1 sclk in_e1 100
xs_e1 in_e1 fin_e1 vdd vss srcbuf
xu0_e1 fin_e1 f1_e1 ra1_e1 a_e1 rb1_e1 b_e1 vdd vss vdd tap0_e1 vdd vss ldu
xu1_e1 f1_e1 f2_e1 vss ra1_e1 vdd rb1_e1 vss vdd vdd tap1_e1 vdd vss ldu
xu2_e1 f2_e1 f3_e1 vss ra2_e1 vdd rb2_e1 vss vss vdd tap2_e1 vdd vss ldu
xw0_e1 vdd w0_e1 wn0_e1 vdd vss wdrive
xw1_e1 vss w1_e1 wn1_e1 vdd vss wdrive
xw2_e1 vss w2_e1 wn2_e1 vdd vss wdrive
xw3_e1 vss w3_e1 wn3_e1 vdd vss wdrive
xw4_e1 vss w4_e1 wn4_e1 vdd vss wdrive
xw5_e1 vss w5_e1 wn5_e1 vdd vss wdrive
xw6_e1 vss w6_e1 wn6_e1 vdd vss wdrive
xw7_e1 vss w7_e1 wn7_e1 vdd vss wdrive
xi_e1 a_e1 b_e1 w0_e1 w1_e1 w2_e1 w3_e1 w4_e1 w5_e1 w6_e1 w7_e1 wn0_e1 wn1_e1 wn2_e1 wn3_e1 wn4_e1 wn5_e1 wn6_e1 wn7_e1 y_e1 vdd vss interp
xg_e1 a_e1 b_e1 vdd vss gateload
xt_e1 y_e1 vss vdd vss chan_e1 rx_e1 vdd vss txdrv
xcchan_e1 chan_e1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* even code, weight 2 on b
rs_e2 sclk in_e2 100
xs_e2 in_e2 fin_e2 vdd vss srcbuf
xu0_e2 fin_e2 f1_e2 ra1_e2 a_e2 rb1_e2 b_e2 vdd vss vdd tap0_e2 vdd vss ldu
xu1_e2 f1_e2 f2_e2 vss ra1_e2 vdd rb1_e2 vss vdd vdd tap1_e2 vdd vss ldu
xu2_e2 f2_e2 f3_e2 vss ra2_e2 vdd rb2_e2 vss vss vdd tap2_e2 vdd vss ldu
xw0_e2 vdd w0_e2 wn0_e2 vdd vss wdrive
xw1_e2 vdd w1_e2 wn1_e2 vdd vss wdrive
xw2_e2 vss w2_e2 wn2_e2 vdd vss wdrive
xw3_e2 vss w3_e2 wn3_e2 vdd vss wdrive
xw4_e2 vss w4_e2 wn4_e2 vdd vss wdrive
xw5_e2 vss w5_e2 wn5_e2 vdd vss wdrive
xw6_e2 vss w6_e2 wn6_e2 vdd vss wdrive
xw7_e2 vss w7_e2 wn7_e2 vdd vss wdrive
xi_e2 a_e2 b_e2 w0_e2 w1_e2 w2_e2 w3_e2 w4_e2 w5_e2 w6_e2 w7_e2 wn0_e2 wn1_e2 wn2_e2 wn3_e2 wn4_e2 wn5_e2 wn6_e2 wn7_e2 y_e2 vdd vss interp
xg_e2 a_e2 b_e2 vdd vss gateload
xt_e2 y_e2 vss vdd vss chan_e2 rx_e2 vdd vss txdrv
xcchan_e2 chan_e2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* even code, weight 3 on b
rs_e3 sclk in_e3 100
xs_e3 in_e3 fin_e3 vdd vss srcbuf
xu0_e3 fin_e3 f1_e3 ra1_e3 a_e3 rb1_e3 b_e3 vdd vss vdd tap0_e3 vdd vss ldu
xu1_e3 f1_e3 f2_e3 vss ra1_e3 vdd rb1_e3 vss vdd vdd tap1_e3 vdd vss ldu
xu2_e3 f2_e3 f3_e3 vss ra2_e3 vdd rb2_e3 vss vss vdd tap2_e3 vdd vss ldu
xw0_e3 vdd w0_e3 wn0_e3 vdd vss wdrive
xw1_e3 vdd w1_e3 wn1_e3 vdd vss wdrive
xw2_e3 vdd w2_e3 wn2_e3 vdd vss wdrive
xw3_e3 vss w3_e3 wn3_e3 vdd vss wdrive
xw4_e3 vss w4_e3 wn4_e3 vdd vss wdrive
xw5_e3 vss w5_e3 wn5_e3 vdd vss wdrive
xw6_e3 vss w6_e3 wn6_e3 vdd vss wdrive
xw7_e3 vss w7_e3 wn7_e3 vdd vss wdrive
xi_e3 a_e3 b_e3 w0_e3 w1_e3 w2_e3 w3_e3 w4_e3 w5_e3 w6_e3 w7_e3 wn0_e3 wn1_e3 wn2_e3 wn3_e3 wn4_e3 wn5_e3 wn6_e3 wn7_e3 y_e3 vdd vss interp
xg_e3 a_e3 b_e3 vdd vss gateload
xt_e3 y_e3 vss vdd vss chan_e3 rx_e3 vdd vss txdrv
xcchan_e3 chan_e3 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* even code, weight 4 on b
rs_e4 sclk in_e4 100
xs_e4 in_e4 fin_e4 vdd vss srcbuf
xu0_e4 fin_e4 f1_e4 ra1_e4 a_e4 rb1_e4 b_e4 vdd vss vdd tap0_e4 vdd vss ldu
xu1_e4 f1_e4 f2_e4 vss ra1_e4 vdd rb1_e4 vss vdd vdd tap1_e4 vdd vss ldu
xu2_e4 f2_e4 f3_e4 vss ra2_e4 vdd rb2_e4 vss vss vdd tap2_e4 vdd vss ldu
xw0_e4 vdd w0_e4 wn0_e4 vdd vss wdrive
xw1_e4 vdd w1_e4 wn1_e4 vdd vss wdrive
xw2_e4 vdd w2_e4 wn2_e4 vdd vss wdrive
xw3_e4 vdd w3_e4 wn3_e4 vdd vss wdrive
xw4_e4 vss w4_e4 wn4_e4 vdd vss wdrive
xw5_e4 vss w5_e4 wn5_e4 vdd vss wdrive
xw6_e4 vss w6_e4 wn6_e4 vdd vss wdrive
xw7_e4 vss w7_e4 wn7_e4 vdd vss wdrive
xi_e4 a_e4 b_e4 w0_e4 w1_e4 w2_e4 w3_e4 w4_e4 w5_e4 w6_e4 w7_e4 wn0_e4 wn1_e4 wn2_e4 wn3_e4 wn4_e4 wn5_e4 wn6_e4 wn7_e4 y_e4 vdd vss interp
xg_e4 a_e4 b_e4 vdd vss gateload
xt_e4 y_e4 vss vdd vss chan_e4 rx_e4 vdd vss txdrv
xcchan_e4 chan_e4 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* even code, weight 5 on b
rs_e5 sclk in_e5 100
xs_e5 in_e5 fin_e5 vdd vss srcbuf
xu0_e5 fin_e5 f1_e5 ra1_e5 a_e5 rb1_e5 b_e5 vdd vss vdd tap0_e5 vdd vss ldu
xu1_e5 f1_e5 f2_e5 vss ra1_e5 vdd rb1_e5 vss vdd vdd tap1_e5 vdd vss ldu
xu2_e5 f2_e5 f3_e5 vss ra2_e5 vdd rb2_e5 vss vss vdd tap2_e5 vdd vss ldu
xw0_e5 vdd w0_e5 wn0_e5 vdd vss wdrive
xw1_e5 vdd w1_e5 wn1_e5 vdd vss wdrive
xw2_e5 vdd w2_e5 wn2_e5 vdd vss wdrive
xw3_e5 vdd w3_e5 wn3_e5 vdd vss wdrive
xw4_e5 vdd w4_e5 wn4_e5 vdd vss wdrive
xw5_e5 vss w5_e5 wn5_e5 vdd vss wdrive
xw6_e5 vss w6_e5 wn6_e5 vdd vss wdrive
xw7_e5 vss w7_e5 wn7_e5 vdd vss wdrive
xi_e5 a_e5 b_e5 w0_e5 w1_e5 w2_e5 w3_e5 w4_e5 w5_e5 w6_e5 w7_e5 wn0_e5 wn1_e5 wn2_e5 wn3_e5 wn4_e5 wn5_e5 wn6_e5 wn7_e5 y_e5 vdd vss interp
xg_e5 a_e5 b_e5 vdd vss gateload
xt_e5 y_e5 vss vdd vss chan_e5 rx_e5 vdd vss txdrv
xcchan_e5 chan_e5 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* even code, weight 6 on b
rs_e6 sclk in_e6 100
xs_e6 in_e6 fin_e6 vdd vss srcbuf
xu0_e6 fin_e6 f1_e6 ra1_e6 a_e6 rb1_e6 b_e6 vdd vss vdd tap0_e6 vdd vss ldu
xu1_e6 f1_e6 f2_e6 vss ra1_e6 vdd rb1_e6 vss vdd vdd tap1_e6 vdd vss ldu
xu2_e6 f2_e6 f3_e6 vss ra2_e6 vdd rb2_e6 vss vss vdd tap2_e6 vdd vss ldu
xw0_e6 vdd w0_e6 wn0_e6 vdd vss wdrive
xw1_e6 vdd w1_e6 wn1_e6 vdd vss wdrive
xw2_e6 vdd w2_e6 wn2_e6 vdd vss wdrive
xw3_e6 vdd w3_e6 wn3_e6 vdd vss wdrive
xw4_e6 vdd w4_e6 wn4_e6 vdd vss wdrive
xw5_e6 vdd w5_e6 wn5_e6 vdd vss wdrive
xw6_e6 vss w6_e6 wn6_e6 vdd vss wdrive
xw7_e6 vss w7_e6 wn7_e6 vdd vss wdrive
xi_e6 a_e6 b_e6 w0_e6 w1_e6 w2_e6 w3_e6 w4_e6 w5_e6 w6_e6 w7_e6 wn0_e6 wn1_e6 wn2_e6 wn3_e6 wn4_e6 wn5_e6 wn6_e6 wn7_e6 y_e6 vdd vss interp
xg_e6 a_e6 b_e6 vdd vss gateload
xt_e6 y_e6 vss vdd vss chan_e6 rx_e6 vdd vss txdrv
xcchan_e6 chan_e6 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* even code, weight 7 on b
rs_e7 sclk in_e7 100
xs_e7 in_e7 fin_e7 vdd vss srcbuf
xu0_e7 fin_e7 f1_e7 ra1_e7 a_e7 rb1_e7 b_e7 vdd vss vdd tap0_e7 vdd vss ldu
xu1_e7 f1_e7 f2_e7 vss ra1_e7 vdd rb1_e7 vss vdd vdd tap1_e7 vdd vss ldu
xu2_e7 f2_e7 f3_e7 vss ra2_e7 vdd rb2_e7 vss vss vdd tap2_e7 vdd vss ldu
xw0_e7 vdd w0_e7 wn0_e7 vdd vss wdrive
xw1_e7 vdd w1_e7 wn1_e7 vdd vss wdrive
xw2_e7 vdd w2_e7 wn2_e7 vdd vss wdrive
xw3_e7 vdd w3_e7 wn3_e7 vdd vss wdrive
xw4_e7 vdd w4_e7 wn4_e7 vdd vss wdrive
xw5_e7 vdd w5_e7 wn5_e7 vdd vss wdrive
xw6_e7 vdd w6_e7 wn6_e7 vdd vss wdrive
xw7_e7 vss w7_e7 wn7_e7 vdd vss wdrive
xi_e7 a_e7 b_e7 w0_e7 w1_e7 w2_e7 w3_e7 w4_e7 w5_e7 w6_e7 w7_e7 wn0_e7 wn1_e7 wn2_e7 wn3_e7 wn4_e7 wn5_e7 wn6_e7 wn7_e7 y_e7 vdd vss interp
xg_e7 a_e7 b_e7 vdd vss gateload
xt_e7 y_e7 vss vdd vss chan_e7 rx_e7 vdd vss txdrv
xcchan_e7 chan_e7 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* even code, weight 8 on b
rs_e8 sclk in_e8 100
xs_e8 in_e8 fin_e8 vdd vss srcbuf
xu0_e8 fin_e8 f1_e8 ra1_e8 a_e8 rb1_e8 b_e8 vdd vss vdd tap0_e8 vdd vss ldu
xu1_e8 f1_e8 f2_e8 vss ra1_e8 vdd rb1_e8 vss vdd vdd tap1_e8 vdd vss ldu
xu2_e8 f2_e8 f3_e8 vss ra2_e8 vdd rb2_e8 vss vss vdd tap2_e8 vdd vss ldu
xw0_e8 vdd w0_e8 wn0_e8 vdd vss wdrive
xw1_e8 vdd w1_e8 wn1_e8 vdd vss wdrive
xw2_e8 vdd w2_e8 wn2_e8 vdd vss wdrive
xw3_e8 vdd w3_e8 wn3_e8 vdd vss wdrive
xw4_e8 vdd w4_e8 wn4_e8 vdd vss wdrive
xw5_e8 vdd w5_e8 wn5_e8 vdd vss wdrive
xw6_e8 vdd w6_e8 wn6_e8 vdd vss wdrive
xw7_e8 vdd w7_e8 wn7_e8 vdd vss wdrive
xi_e8 a_e8 b_e8 w0_e8 w1_e8 w2_e8 w3_e8 w4_e8 w5_e8 w6_e8 w7_e8 wn0_e8 wn1_e8 wn2_e8 wn3_e8 wn4_e8 wn5_e8 wn6_e8 wn7_e8 y_e8 vdd vss interp
xg_e8 a_e8 b_e8 vdd vss gateload
xt_e8 y_e8 vss vdd vss chan_e8 rx_e8 vdd vss txdrv
xcchan_e8 chan_e8 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 0 on b
rs_o0 sclk in_o0 100
xs_o0 in_o0 fin_o0 vdd vss srcbuf
xu0_o0 fin_o0 f1_o0 ra1_o0 a_o0 rb1_o0 b_o0 vss vss vdd tap0_o0 vdd vss ldu
xu1_o0 f1_o0 f2_o0 ra2_o0 ra1_o0 rb2_o0 rb1_o0 vss vdd vdd tap1_o0 vdd vss ldu
xu2_o0 f2_o0 f3_o0 ra3_o0 ra2_o0 rb3_o0 rb2_o0 vdd vss vdd tap2_o0 vdd vss ldu
xu3_o0 f3_o0 f4_o0 vss ra3_o0 vdd rb3_o0 vss vss vdd tap3_o0 vdd vss ldu
xw0_o0 vss w0_o0 wn0_o0 vdd vss wdrive
xw1_o0 vss w1_o0 wn1_o0 vdd vss wdrive
xw2_o0 vss w2_o0 wn2_o0 vdd vss wdrive
xw3_o0 vss w3_o0 wn3_o0 vdd vss wdrive
xw4_o0 vss w4_o0 wn4_o0 vdd vss wdrive
xw5_o0 vss w5_o0 wn5_o0 vdd vss wdrive
xw6_o0 vss w6_o0 wn6_o0 vdd vss wdrive
xw7_o0 vss w7_o0 wn7_o0 vdd vss wdrive
xi_o0 a_o0 b_o0 w0_o0 w1_o0 w2_o0 w3_o0 w4_o0 w5_o0 w6_o0 w7_o0 wn0_o0 wn1_o0 wn2_o0 wn3_o0 wn4_o0 wn5_o0 wn6_o0 wn7_o0 y_o0 vdd vss interp
xg_o0 a_o0 b_o0 vdd vss gateload
xt_o0 y_o0 vss vdd vss chan_o0 rx_o0 vdd vss txdrv
xcchan_o0 chan_o0 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 1 on b
rs_o1 sclk in_o1 100
xs_o1 in_o1 fin_o1 vdd vss srcbuf
xu0_o1 fin_o1 f1_o1 ra1_o1 a_o1 rb1_o1 b_o1 vss vss vdd tap0_o1 vdd vss ldu
xu1_o1 f1_o1 f2_o1 ra2_o1 ra1_o1 rb2_o1 rb1_o1 vss vdd vdd tap1_o1 vdd vss ldu
xu2_o1 f2_o1 f3_o1 ra3_o1 ra2_o1 rb3_o1 rb2_o1 vdd vss vdd tap2_o1 vdd vss ldu
xu3_o1 f3_o1 f4_o1 vss ra3_o1 vdd rb3_o1 vss vss vdd tap3_o1 vdd vss ldu
xw0_o1 vdd w0_o1 wn0_o1 vdd vss wdrive
xw1_o1 vss w1_o1 wn1_o1 vdd vss wdrive
xw2_o1 vss w2_o1 wn2_o1 vdd vss wdrive
xw3_o1 vss w3_o1 wn3_o1 vdd vss wdrive
xw4_o1 vss w4_o1 wn4_o1 vdd vss wdrive
xw5_o1 vss w5_o1 wn5_o1 vdd vss wdrive
xw6_o1 vss w6_o1 wn6_o1 vdd vss wdrive
xw7_o1 vss w7_o1 wn7_o1 vdd vss wdrive
xi_o1 a_o1 b_o1 w0_o1 w1_o1 w2_o1 w3_o1 w4_o1 w5_o1 w6_o1 w7_o1 wn0_o1 wn1_o1 wn2_o1 wn3_o1 wn4_o1 wn5_o1 wn6_o1 wn7_o1 y_o1 vdd vss interp
xg_o1 a_o1 b_o1 vdd vss gateload
xt_o1 y_o1 vss vdd vss chan_o1 rx_o1 vdd vss txdrv
xcchan_o1 chan_o1 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 2 on b
rs_o2 sclk in_o2 100
xs_o2 in_o2 fin_o2 vdd vss srcbuf
xu0_o2 fin_o2 f1_o2 ra1_o2 a_o2 rb1_o2 b_o2 vss vss vdd tap0_o2 vdd vss ldu
xu1_o2 f1_o2 f2_o2 ra2_o2 ra1_o2 rb2_o2 rb1_o2 vss vdd vdd tap1_o2 vdd vss ldu
xu2_o2 f2_o2 f3_o2 ra3_o2 ra2_o2 rb3_o2 rb2_o2 vdd vss vdd tap2_o2 vdd vss ldu
xu3_o2 f3_o2 f4_o2 vss ra3_o2 vdd rb3_o2 vss vss vdd tap3_o2 vdd vss ldu
xw0_o2 vdd w0_o2 wn0_o2 vdd vss wdrive
xw1_o2 vdd w1_o2 wn1_o2 vdd vss wdrive
xw2_o2 vss w2_o2 wn2_o2 vdd vss wdrive
xw3_o2 vss w3_o2 wn3_o2 vdd vss wdrive
xw4_o2 vss w4_o2 wn4_o2 vdd vss wdrive
xw5_o2 vss w5_o2 wn5_o2 vdd vss wdrive
xw6_o2 vss w6_o2 wn6_o2 vdd vss wdrive
xw7_o2 vss w7_o2 wn7_o2 vdd vss wdrive
xi_o2 a_o2 b_o2 w0_o2 w1_o2 w2_o2 w3_o2 w4_o2 w5_o2 w6_o2 w7_o2 wn0_o2 wn1_o2 wn2_o2 wn3_o2 wn4_o2 wn5_o2 wn6_o2 wn7_o2 y_o2 vdd vss interp
xg_o2 a_o2 b_o2 vdd vss gateload
xt_o2 y_o2 vss vdd vss chan_o2 rx_o2 vdd vss txdrv
xcchan_o2 chan_o2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 3 on b
rs_o3 sclk in_o3 100
xs_o3 in_o3 fin_o3 vdd vss srcbuf
xu0_o3 fin_o3 f1_o3 ra1_o3 a_o3 rb1_o3 b_o3 vss vss vdd tap0_o3 vdd vss ldu
xu1_o3 f1_o3 f2_o3 ra2_o3 ra1_o3 rb2_o3 rb1_o3 vss vdd vdd tap1_o3 vdd vss ldu
xu2_o3 f2_o3 f3_o3 ra3_o3 ra2_o3 rb3_o3 rb2_o3 vdd vss vdd tap2_o3 vdd vss ldu
xu3_o3 f3_o3 f4_o3 vss ra3_o3 vdd rb3_o3 vss vss vdd tap3_o3 vdd vss ldu
xw0_o3 vdd w0_o3 wn0_o3 vdd vss wdrive
xw1_o3 vdd w1_o3 wn1_o3 vdd vss wdrive
xw2_o3 vdd w2_o3 wn2_o3 vdd vss wdrive
xw3_o3 vss w3_o3 wn3_o3 vdd vss wdrive
xw4_o3 vss w4_o3 wn4_o3 vdd vss wdrive
xw5_o3 vss w5_o3 wn5_o3 vdd vss wdrive
xw6_o3 vss w6_o3 wn6_o3 vdd vss wdrive
xw7_o3 vss w7_o3 wn7_o3 vdd vss wdrive
xi_o3 a_o3 b_o3 w0_o3 w1_o3 w2_o3 w3_o3 w4_o3 w5_o3 w6_o3 w7_o3 wn0_o3 wn1_o3 wn2_o3 wn3_o3 wn4_o3 wn5_o3 wn6_o3 wn7_o3 y_o3 vdd vss interp
xg_o3 a_o3 b_o3 vdd vss gateload
xt_o3 y_o3 vss vdd vss chan_o3 rx_o3 vdd vss txdrv
xcchan_o3 chan_o3 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 4 on b
rs_o4 sclk in_o4 100
xs_o4 in_o4 fin_o4 vdd vss srcbuf
xu0_o4 fin_o4 f1_o4 ra1_o4 a_o4 rb1_o4 b_o4 vss vss vdd tap0_o4 vdd vss ldu
xu1_o4 f1_o4 f2_o4 ra2_o4 ra1_o4 rb2_o4 rb1_o4 vss vdd vdd tap1_o4 vdd vss ldu
xu2_o4 f2_o4 f3_o4 ra3_o4 ra2_o4 rb3_o4 rb2_o4 vdd vss vdd tap2_o4 vdd vss ldu
xu3_o4 f3_o4 f4_o4 vss ra3_o4 vdd rb3_o4 vss vss vdd tap3_o4 vdd vss ldu
xw0_o4 vdd w0_o4 wn0_o4 vdd vss wdrive
xw1_o4 vdd w1_o4 wn1_o4 vdd vss wdrive
xw2_o4 vdd w2_o4 wn2_o4 vdd vss wdrive
xw3_o4 vdd w3_o4 wn3_o4 vdd vss wdrive
xw4_o4 vss w4_o4 wn4_o4 vdd vss wdrive
xw5_o4 vss w5_o4 wn5_o4 vdd vss wdrive
xw6_o4 vss w6_o4 wn6_o4 vdd vss wdrive
xw7_o4 vss w7_o4 wn7_o4 vdd vss wdrive
xi_o4 a_o4 b_o4 w0_o4 w1_o4 w2_o4 w3_o4 w4_o4 w5_o4 w6_o4 w7_o4 wn0_o4 wn1_o4 wn2_o4 wn3_o4 wn4_o4 wn5_o4 wn6_o4 wn7_o4 y_o4 vdd vss interp
xg_o4 a_o4 b_o4 vdd vss gateload
xt_o4 y_o4 vss vdd vss chan_o4 rx_o4 vdd vss txdrv
xcchan_o4 chan_o4 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 5 on b
rs_o5 sclk in_o5 100
xs_o5 in_o5 fin_o5 vdd vss srcbuf
xu0_o5 fin_o5 f1_o5 ra1_o5 a_o5 rb1_o5 b_o5 vss vss vdd tap0_o5 vdd vss ldu
xu1_o5 f1_o5 f2_o5 ra2_o5 ra1_o5 rb2_o5 rb1_o5 vss vdd vdd tap1_o5 vdd vss ldu
xu2_o5 f2_o5 f3_o5 ra3_o5 ra2_o5 rb3_o5 rb2_o5 vdd vss vdd tap2_o5 vdd vss ldu
xu3_o5 f3_o5 f4_o5 vss ra3_o5 vdd rb3_o5 vss vss vdd tap3_o5 vdd vss ldu
xw0_o5 vdd w0_o5 wn0_o5 vdd vss wdrive
xw1_o5 vdd w1_o5 wn1_o5 vdd vss wdrive
xw2_o5 vdd w2_o5 wn2_o5 vdd vss wdrive
xw3_o5 vdd w3_o5 wn3_o5 vdd vss wdrive
xw4_o5 vdd w4_o5 wn4_o5 vdd vss wdrive
xw5_o5 vss w5_o5 wn5_o5 vdd vss wdrive
xw6_o5 vss w6_o5 wn6_o5 vdd vss wdrive
xw7_o5 vss w7_o5 wn7_o5 vdd vss wdrive
xi_o5 a_o5 b_o5 w0_o5 w1_o5 w2_o5 w3_o5 w4_o5 w5_o5 w6_o5 w7_o5 wn0_o5 wn1_o5 wn2_o5 wn3_o5 wn4_o5 wn5_o5 wn6_o5 wn7_o5 y_o5 vdd vss interp
xg_o5 a_o5 b_o5 vdd vss gateload
xt_o5 y_o5 vss vdd vss chan_o5 rx_o5 vdd vss txdrv
xcchan_o5 chan_o5 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 6 on b
rs_o6 sclk in_o6 100
xs_o6 in_o6 fin_o6 vdd vss srcbuf
xu0_o6 fin_o6 f1_o6 ra1_o6 a_o6 rb1_o6 b_o6 vss vss vdd tap0_o6 vdd vss ldu
xu1_o6 f1_o6 f2_o6 ra2_o6 ra1_o6 rb2_o6 rb1_o6 vss vdd vdd tap1_o6 vdd vss ldu
xu2_o6 f2_o6 f3_o6 ra3_o6 ra2_o6 rb3_o6 rb2_o6 vdd vss vdd tap2_o6 vdd vss ldu
xu3_o6 f3_o6 f4_o6 vss ra3_o6 vdd rb3_o6 vss vss vdd tap3_o6 vdd vss ldu
xw0_o6 vdd w0_o6 wn0_o6 vdd vss wdrive
xw1_o6 vdd w1_o6 wn1_o6 vdd vss wdrive
xw2_o6 vdd w2_o6 wn2_o6 vdd vss wdrive
xw3_o6 vdd w3_o6 wn3_o6 vdd vss wdrive
xw4_o6 vdd w4_o6 wn4_o6 vdd vss wdrive
xw5_o6 vdd w5_o6 wn5_o6 vdd vss wdrive
xw6_o6 vss w6_o6 wn6_o6 vdd vss wdrive
xw7_o6 vss w7_o6 wn7_o6 vdd vss wdrive
xi_o6 a_o6 b_o6 w0_o6 w1_o6 w2_o6 w3_o6 w4_o6 w5_o6 w6_o6 w7_o6 wn0_o6 wn1_o6 wn2_o6 wn3_o6 wn4_o6 wn5_o6 wn6_o6 wn7_o6 y_o6 vdd vss interp
xg_o6 a_o6 b_o6 vdd vss gateload
xt_o6 y_o6 vss vdd vss chan_o6 rx_o6 vdd vss txdrv
xcchan_o6 chan_o6 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 7 on b
rs_o7 sclk in_o7 100
xs_o7 in_o7 fin_o7 vdd vss srcbuf
xu0_o7 fin_o7 f1_o7 ra1_o7 a_o7 rb1_o7 b_o7 vss vss vdd tap0_o7 vdd vss ldu
xu1_o7 f1_o7 f2_o7 ra2_o7 ra1_o7 rb2_o7 rb1_o7 vss vdd vdd tap1_o7 vdd vss ldu
xu2_o7 f2_o7 f3_o7 ra3_o7 ra2_o7 rb3_o7 rb2_o7 vdd vss vdd tap2_o7 vdd vss ldu
xu3_o7 f3_o7 f4_o7 vss ra3_o7 vdd rb3_o7 vss vss vdd tap3_o7 vdd vss ldu
xw0_o7 vdd w0_o7 wn0_o7 vdd vss wdrive
xw1_o7 vdd w1_o7 wn1_o7 vdd vss wdrive
xw2_o7 vdd w2_o7 wn2_o7 vdd vss wdrive
xw3_o7 vdd w3_o7 wn3_o7 vdd vss wdrive
xw4_o7 vdd w4_o7 wn4_o7 vdd vss wdrive
xw5_o7 vdd w5_o7 wn5_o7 vdd vss wdrive
xw6_o7 vdd w6_o7 wn6_o7 vdd vss wdrive
xw7_o7 vss w7_o7 wn7_o7 vdd vss wdrive
xi_o7 a_o7 b_o7 w0_o7 w1_o7 w2_o7 w3_o7 w4_o7 w5_o7 w6_o7 w7_o7 wn0_o7 wn1_o7 wn2_o7 wn3_o7 wn4_o7 wn5_o7 wn6_o7 wn7_o7 y_o7 vdd vss interp
xg_o7 a_o7 b_o7 vdd vss gateload
xt_o7 y_o7 vss vdd vss chan_o7 rx_o7 vdd vss txdrv
xcchan_o7 chan_o7 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

* odd code, weight 8 on b
rs_o8 sclk in_o8 100
xs_o8 in_o8 fin_o8 vdd vss srcbuf
xu0_o8 fin_o8 f1_o8 ra1_o8 a_o8 rb1_o8 b_o8 vss vss vdd tap0_o8 vdd vss ldu
xu1_o8 f1_o8 f2_o8 ra2_o8 ra1_o8 rb2_o8 rb1_o8 vss vdd vdd tap1_o8 vdd vss ldu
xu2_o8 f2_o8 f3_o8 ra3_o8 ra2_o8 rb3_o8 rb2_o8 vdd vss vdd tap2_o8 vdd vss ldu
xu3_o8 f3_o8 f4_o8 vss ra3_o8 vdd rb3_o8 vss vss vdd tap3_o8 vdd vss ldu
xw0_o8 vdd w0_o8 wn0_o8 vdd vss wdrive
xw1_o8 vdd w1_o8 wn1_o8 vdd vss wdrive
xw2_o8 vdd w2_o8 wn2_o8 vdd vss wdrive
xw3_o8 vdd w3_o8 wn3_o8 vdd vss wdrive
xw4_o8 vdd w4_o8 wn4_o8 vdd vss wdrive
xw5_o8 vdd w5_o8 wn5_o8 vdd vss wdrive
xw6_o8 vdd w6_o8 wn6_o8 vdd vss wdrive
xw7_o8 vdd w7_o8 wn7_o8 vdd vss wdrive
xi_o8 a_o8 b_o8 w0_o8 w1_o8 w2_o8 w3_o8 w4_o8 w5_o8 w6_o8 w7_o8 wn0_o8 wn1_o8 wn2_o8 wn3_o8 wn4_o8 wn5_o8 wn6_o8 wn7_o8 y_o8 vdd vss interp
xg_o8 a_o8 b_o8 vdd vss gateload
xt_o8 y_o8 vss vdd vss chan_o8 rx_o8 vdd vss txdrv
xcchan_o8 chan_o8 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF kit MIM, the capacitance of one channel segment

.options method=trap
.control
echo "interp_steps: 2 x 9 weights at 800 MHz"
tran 5p 6.4n 0 10p
meas tran chk_vdd find v(vdd) at=1n
let vh = chk_vdd/2
meas tran ta when v(a_e0)=$&vh rise=1 td=3n
let tsettle = ta
meas tran tb when v(b_e0)=$&vh rise=1 td=$&tsettle
meas tran tbo when v(b_o0)=$&vh rise=1 td=3n
let tsettle_odd = tbo
meas tran tao when v(a_o0)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_e0 when v(y_e0)=$&vh rise=1 td=$&tsettle
meas tran ty_e1 when v(y_e1)=$&vh rise=1 td=$&tsettle
meas tran ty_e2 when v(y_e2)=$&vh rise=1 td=$&tsettle
meas tran ty_e3 when v(y_e3)=$&vh rise=1 td=$&tsettle
meas tran ty_e4 when v(y_e4)=$&vh rise=1 td=$&tsettle
meas tran ty_e5 when v(y_e5)=$&vh rise=1 td=$&tsettle
meas tran ty_e6 when v(y_e6)=$&vh rise=1 td=$&tsettle
meas tran ty_e7 when v(y_e7)=$&vh rise=1 td=$&tsettle
meas tran ty_e8 when v(y_e8)=$&vh rise=1 td=$&tsettle
meas tran ty_o0 when v(y_o0)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_o1 when v(y_o1)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_o2 when v(y_o2)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_o3 when v(y_o3)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_o4 when v(y_o4)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_o5 when v(y_o5)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_o6 when v(y_o6)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_o7 when v(y_o7)=$&vh rise=1 td=$&tsettle_odd
meas tran ty_o8 when v(y_o8)=$&vh rise=1 td=$&tsettle_odd
let t0 = ty_e0
meas tran tf_e0 when v(y_e0)=$&vh fall=1 td=$&t0
let t0 = ty_o8
meas tran tf_o8 when v(y_o8)=$&vh fall=1 td=$&t0

* Report the even-code steps, then the odd-code ones in code order (weight leaving b).
* The ideal step is the mean over both, a sixteenth of two coarse steps.
let delta_ps = (tb - ta)*1e12
let coarse_ps = (ty_e8 - ty_e0)*1e12
let coarse_odd_ps = (ty_o0 - ty_o8)*1e12
let ideal_step_ps = (coarse_ps + coarse_odd_ps)/16
echo "delta_ps = $&delta_ps"
echo "coarse_ps = $&coarse_ps"
echo "coarse_odd_ps = $&coarse_odd_ps"
echo "ideal_step_ps = $&ideal_step_ps"
let maxs = -1e3
let mins = 1e3
let step1_ps = (ty_e1 - ty_e0)*1e12
echo "step1_ps = $&step1_ps"
let maxs = max(maxs, step1_ps)
let mins = min(mins, step1_ps)
let step2_ps = (ty_e2 - ty_e1)*1e12
echo "step2_ps = $&step2_ps"
let maxs = max(maxs, step2_ps)
let mins = min(mins, step2_ps)
let step3_ps = (ty_e3 - ty_e2)*1e12
echo "step3_ps = $&step3_ps"
let maxs = max(maxs, step3_ps)
let mins = min(mins, step3_ps)
let step4_ps = (ty_e4 - ty_e3)*1e12
echo "step4_ps = $&step4_ps"
let maxs = max(maxs, step4_ps)
let mins = min(mins, step4_ps)
let step5_ps = (ty_e5 - ty_e4)*1e12
echo "step5_ps = $&step5_ps"
let maxs = max(maxs, step5_ps)
let mins = min(mins, step5_ps)
let step6_ps = (ty_e6 - ty_e5)*1e12
echo "step6_ps = $&step6_ps"
let maxs = max(maxs, step6_ps)
let mins = min(mins, step6_ps)
let step7_ps = (ty_e7 - ty_e6)*1e12
echo "step7_ps = $&step7_ps"
let maxs = max(maxs, step7_ps)
let mins = min(mins, step7_ps)
let step8_ps = (ty_e8 - ty_e7)*1e12
echo "step8_ps = $&step8_ps"
let maxs = max(maxs, step8_ps)
let mins = min(mins, step8_ps)
let odd_step1_ps = (ty_o7 - ty_o8)*1e12
echo "odd_step1_ps = $&odd_step1_ps"
let maxs = max(maxs, odd_step1_ps)
let mins = min(mins, odd_step1_ps)
let odd_step2_ps = (ty_o6 - ty_o7)*1e12
echo "odd_step2_ps = $&odd_step2_ps"
let maxs = max(maxs, odd_step2_ps)
let mins = min(mins, odd_step2_ps)
let odd_step3_ps = (ty_o5 - ty_o6)*1e12
echo "odd_step3_ps = $&odd_step3_ps"
let maxs = max(maxs, odd_step3_ps)
let mins = min(mins, odd_step3_ps)
let odd_step4_ps = (ty_o4 - ty_o5)*1e12
echo "odd_step4_ps = $&odd_step4_ps"
let maxs = max(maxs, odd_step4_ps)
let mins = min(mins, odd_step4_ps)
let odd_step5_ps = (ty_o3 - ty_o4)*1e12
echo "odd_step5_ps = $&odd_step5_ps"
let maxs = max(maxs, odd_step5_ps)
let mins = min(mins, odd_step5_ps)
let odd_step6_ps = (ty_o2 - ty_o3)*1e12
echo "odd_step6_ps = $&odd_step6_ps"
let maxs = max(maxs, odd_step6_ps)
let mins = min(mins, odd_step6_ps)
let odd_step7_ps = (ty_o1 - ty_o2)*1e12
echo "odd_step7_ps = $&odd_step7_ps"
let maxs = max(maxs, odd_step7_ps)
let mins = min(mins, odd_step7_ps)
let odd_step8_ps = (ty_o0 - ty_o1)*1e12
echo "odd_step8_ps = $&odd_step8_ps"
let maxs = max(maxs, odd_step8_ps)
let mins = min(mins, odd_step8_ps)
let max_step_ratio = maxs/ideal_step_ps
let insertion_ps = (ty_e0 - ta)*1e12
let high_pct = (tf_e0 - ty_e0)/1.25e-9*100
let high_odd_pct = (tf_o8 - ty_o8)/1.25e-9*100
echo "max_step_ps = $&maxs"
echo "min_step_ps = $&mins"
echo "max_step_ratio = $&max_step_ratio"
echo "insertion_ps = $&insertion_ps"
echo "high_pct = $&high_pct"
echo "high_odd_pct = $&high_odd_pct"
.endc

.end
