* Line delay at static turn codes

.include ../cells/line.spice

* supplies
* The supply net is called vpwr, never vdd: ngspice takes a node past the 99th terminal
* of an instance for a parameter when it shares a parameter's name.
vsup vpwr 0 {vdd}
vgnd vss 0 0

* clock source, 800 MHz, four cycles then held low
vclk clk_src 0 pulse(0 {vdd} 1.5n 50p 50p 575p 1.25n 4)
rclk clk_src clk_r 100
xclk1 clk_r vss vss vpwr vpwr clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b vss vss vpwr vpwr in sky130_fd_sc_hd__inv_4

* reset, asserted from the start and released before the first edge
* Hold rst_b low in the operating point, so that no latch starts from a floating state.
vrst rst_src 0 pulse(0 {vdd} 0.5n 50p 50p 100n 200n 1)
rrst rst_src rst_r 100
xrst1 rst_r vss vss vpwr vpwr rst_i sky130_fd_sc_hd__inv_2
xrst2 rst_i vss vss vpwr vpwr rst_b sky130_fd_sc_hd__inv_8

* short code, a turned at unit 0 and b at unit 1, every forward group enabled
xshort in rst_b
+ vpwr vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vpwr vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ a_short b_short
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
+ s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47
+ s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 s63
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vss line

* long code, a turned at unit 62 and b at unit 63, every forward group enabled
xlong in rst_b
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vpwr vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vpwr
+ a_long b_long
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31
+ l32 l33 l34 l35 l36 l37 l38 l39 l40 l41 l42 l43 l44 l45 l46 l47
+ l48 l49 l50 l51 l52 l53 l54 l55 l56 l57 l58 l59 l60 l61 l62 l63
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vss line

* interpolators as the loads on a and b, weight on a
xmix_short a_short b_short vss vss vss vss vss vss vss vss
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr y_short vpwr vss interp
xmix_long a_long b_long vss vss vss vss vss vss vss vss
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr y_long vpwr vss interp
xload_short y_short vss vss vpwr vpwr yb_short sky130_fd_sc_hd__inv_2
xload_long y_long vss vss vpwr vpwr yb_long sky130_fd_sc_hd__inv_2

.options method=trap klu
.save v(in) v(rst_b) v(a_short) v(b_short) v(a_long) v(b_long)
.tran 1p 21n 0 25p

* reset release
.meas tran rst_release when v(rst_b)='vdd/2' rise=1

* delays of the last clock edges, which leave every output quiet before the end
.meas tran a_short_rise trig v(in) val='vdd/2' rise=last targ v(a_short) val='vdd/2' rise=last
.meas tran a_short_fall trig v(in) val='vdd/2' fall=last targ v(a_short) val='vdd/2' fall=last
.meas tran b_short_rise trig v(in) val='vdd/2' rise=last targ v(b_short) val='vdd/2' rise=last
.meas tran b_short_fall trig v(in) val='vdd/2' fall=last targ v(b_short) val='vdd/2' fall=last
.meas tran a_long_rise trig v(in) val='vdd/2' rise=last targ v(a_long) val='vdd/2' rise=last
.meas tran a_long_fall trig v(in) val='vdd/2' fall=last targ v(a_long) val='vdd/2' fall=last
.meas tran b_long_rise trig v(in) val='vdd/2' rise=last targ v(b_long) val='vdd/2' rise=last
.meas tran b_long_fall trig v(in) val='vdd/2' fall=last targ v(b_long) val='vdd/2' fall=last

* figures
.meas tran delay_a0_ps param='(a_short_rise + a_short_fall) * 0.5e12'
.meas tran delay_a62_ps param='(a_long_rise + a_long_fall) * 0.5e12'
.meas tran t_tap_ps param='(b_short_rise + b_short_fall - a_short_rise - a_short_fall + b_long_rise + b_long_fall - a_long_rise - a_long_fall) * 0.125e12'
.meas tran t_tap_span_ps param='(a_long_rise + a_long_fall - a_short_rise - a_short_fall) * 0.5e12 / 124'

.end
