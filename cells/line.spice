* Coarse delay line

.subckt line in rst_b turn_a0 turn_a1 turn_a2 turn_a3 turn_a4 turn_a5 turn_a6 turn_a7 turn_a8 turn_a9 turn_a10 turn_a11 turn_a12 turn_a13 turn_a14 turn_a15 turn_a16 turn_a17 turn_a18 turn_a19 turn_a20 turn_a21 turn_a22 turn_a23 turn_a24 turn_a25 turn_a26 turn_a27 turn_a28 turn_a29 turn_a30 turn_a31 turn_a32 turn_a33 turn_a34 turn_a35 turn_a36 turn_a37 turn_a38 turn_a39 turn_a40 turn_a41 turn_a42 turn_a43 turn_a44 turn_a45 turn_a46 turn_a47 turn_a48 turn_a49 turn_a50 turn_a51 turn_a52 turn_a53 turn_a54 turn_a55 turn_a56 turn_a57 turn_a58 turn_a59 turn_a60 turn_a61 turn_a62 turn_a63 turn_b0 turn_b1 turn_b2 turn_b3 turn_b4 turn_b5 turn_b6 turn_b7 turn_b8 turn_b9 turn_b10 turn_b11 turn_b12 turn_b13 turn_b14 turn_b15 turn_b16 turn_b17 turn_b18 turn_b19 turn_b20 turn_b21 turn_b22 turn_b23 turn_b24 turn_b25 turn_b26 turn_b27 turn_b28 turn_b29 turn_b30 turn_b31 turn_b32 turn_b33 turn_b34 turn_b35 turn_b36 turn_b37 turn_b38 turn_b39 turn_b40 turn_b41 turn_b42 turn_b43 turn_b44 turn_b45 turn_b46 turn_b47 turn_b48 turn_b49 turn_b50 turn_b51 turn_b52 turn_b53 turn_b54 turn_b55 turn_b56 turn_b57 turn_b58 turn_b59 turn_b60 turn_b61 turn_b62 turn_b63 a b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 fen0 fen1 fen2 fen3 fen4 fen5 fen6 fen7 fen8 fen9 fen10 fen11 fen12 fen13 fen14 fen15 vpwr vss

* units, four to an enable group
xu0 in f1 ra1 a rb1 b sel_a0 sel_b0 fen0 tap0 vpwr vss ldu
xu1 f1 f2 ra2 ra1 rb2 rb1 sel_a1 sel_b1 fen0 tap1 vpwr vss ldu
xu2 f2 f3 ra3 ra2 rb3 rb2 sel_a2 sel_b2 fen0 tap2 vpwr vss ldu
xu3 f3 f4 ra4 ra3 rb4 rb3 sel_a3 sel_b3 fen0 tap3 vpwr vss ldu
xu4 f4 f5 ra5 ra4 rb5 rb4 sel_a4 sel_b4 fen1 tap4 vpwr vss ldu
xu5 f5 f6 ra6 ra5 rb6 rb5 sel_a5 sel_b5 fen1 tap5 vpwr vss ldu
xu6 f6 f7 ra7 ra6 rb7 rb6 sel_a6 sel_b6 fen1 tap6 vpwr vss ldu
xu7 f7 f8 ra8 ra7 rb8 rb7 sel_a7 sel_b7 fen1 tap7 vpwr vss ldu
xu8 f8 f9 ra9 ra8 rb9 rb8 sel_a8 sel_b8 fen2 tap8 vpwr vss ldu
xu9 f9 f10 ra10 ra9 rb10 rb9 sel_a9 sel_b9 fen2 tap9 vpwr vss ldu
xu10 f10 f11 ra11 ra10 rb11 rb10 sel_a10 sel_b10 fen2 tap10 vpwr vss ldu
xu11 f11 f12 ra12 ra11 rb12 rb11 sel_a11 sel_b11 fen2 tap11 vpwr vss ldu
xu12 f12 f13 ra13 ra12 rb13 rb12 sel_a12 sel_b12 fen3 tap12 vpwr vss ldu
xu13 f13 f14 ra14 ra13 rb14 rb13 sel_a13 sel_b13 fen3 tap13 vpwr vss ldu
xu14 f14 f15 ra15 ra14 rb15 rb14 sel_a14 sel_b14 fen3 tap14 vpwr vss ldu
xu15 f15 f16 ra16 ra15 rb16 rb15 sel_a15 sel_b15 fen3 tap15 vpwr vss ldu
xu16 f16 f17 ra17 ra16 rb17 rb16 sel_a16 sel_b16 fen4 tap16 vpwr vss ldu
xu17 f17 f18 ra18 ra17 rb18 rb17 sel_a17 sel_b17 fen4 tap17 vpwr vss ldu
xu18 f18 f19 ra19 ra18 rb19 rb18 sel_a18 sel_b18 fen4 tap18 vpwr vss ldu
xu19 f19 f20 ra20 ra19 rb20 rb19 sel_a19 sel_b19 fen4 tap19 vpwr vss ldu
xu20 f20 f21 ra21 ra20 rb21 rb20 sel_a20 sel_b20 fen5 tap20 vpwr vss ldu
xu21 f21 f22 ra22 ra21 rb22 rb21 sel_a21 sel_b21 fen5 tap21 vpwr vss ldu
xu22 f22 f23 ra23 ra22 rb23 rb22 sel_a22 sel_b22 fen5 tap22 vpwr vss ldu
xu23 f23 f24 ra24 ra23 rb24 rb23 sel_a23 sel_b23 fen5 tap23 vpwr vss ldu
xu24 f24 f25 ra25 ra24 rb25 rb24 sel_a24 sel_b24 fen6 tap24 vpwr vss ldu
xu25 f25 f26 ra26 ra25 rb26 rb25 sel_a25 sel_b25 fen6 tap25 vpwr vss ldu
xu26 f26 f27 ra27 ra26 rb27 rb26 sel_a26 sel_b26 fen6 tap26 vpwr vss ldu
xu27 f27 f28 ra28 ra27 rb28 rb27 sel_a27 sel_b27 fen6 tap27 vpwr vss ldu
xu28 f28 f29 ra29 ra28 rb29 rb28 sel_a28 sel_b28 fen7 tap28 vpwr vss ldu
xu29 f29 f30 ra30 ra29 rb30 rb29 sel_a29 sel_b29 fen7 tap29 vpwr vss ldu
xu30 f30 f31 ra31 ra30 rb31 rb30 sel_a30 sel_b30 fen7 tap30 vpwr vss ldu
xu31 f31 f32 ra32 ra31 rb32 rb31 sel_a31 sel_b31 fen7 tap31 vpwr vss ldu
xu32 f32 f33 ra33 ra32 rb33 rb32 sel_a32 sel_b32 fen8 tap32 vpwr vss ldu
xu33 f33 f34 ra34 ra33 rb34 rb33 sel_a33 sel_b33 fen8 tap33 vpwr vss ldu
xu34 f34 f35 ra35 ra34 rb35 rb34 sel_a34 sel_b34 fen8 tap34 vpwr vss ldu
xu35 f35 f36 ra36 ra35 rb36 rb35 sel_a35 sel_b35 fen8 tap35 vpwr vss ldu
xu36 f36 f37 ra37 ra36 rb37 rb36 sel_a36 sel_b36 fen9 tap36 vpwr vss ldu
xu37 f37 f38 ra38 ra37 rb38 rb37 sel_a37 sel_b37 fen9 tap37 vpwr vss ldu
xu38 f38 f39 ra39 ra38 rb39 rb38 sel_a38 sel_b38 fen9 tap38 vpwr vss ldu
xu39 f39 f40 ra40 ra39 rb40 rb39 sel_a39 sel_b39 fen9 tap39 vpwr vss ldu
xu40 f40 f41 ra41 ra40 rb41 rb40 sel_a40 sel_b40 fen10 tap40 vpwr vss ldu
xu41 f41 f42 ra42 ra41 rb42 rb41 sel_a41 sel_b41 fen10 tap41 vpwr vss ldu
xu42 f42 f43 ra43 ra42 rb43 rb42 sel_a42 sel_b42 fen10 tap42 vpwr vss ldu
xu43 f43 f44 ra44 ra43 rb44 rb43 sel_a43 sel_b43 fen10 tap43 vpwr vss ldu
xu44 f44 f45 ra45 ra44 rb45 rb44 sel_a44 sel_b44 fen11 tap44 vpwr vss ldu
xu45 f45 f46 ra46 ra45 rb46 rb45 sel_a45 sel_b45 fen11 tap45 vpwr vss ldu
xu46 f46 f47 ra47 ra46 rb47 rb46 sel_a46 sel_b46 fen11 tap46 vpwr vss ldu
xu47 f47 f48 ra48 ra47 rb48 rb47 sel_a47 sel_b47 fen11 tap47 vpwr vss ldu
xu48 f48 f49 ra49 ra48 rb49 rb48 sel_a48 sel_b48 fen12 tap48 vpwr vss ldu
xu49 f49 f50 ra50 ra49 rb50 rb49 sel_a49 sel_b49 fen12 tap49 vpwr vss ldu
xu50 f50 f51 ra51 ra50 rb51 rb50 sel_a50 sel_b50 fen12 tap50 vpwr vss ldu
xu51 f51 f52 ra52 ra51 rb52 rb51 sel_a51 sel_b51 fen12 tap51 vpwr vss ldu
xu52 f52 f53 ra53 ra52 rb53 rb52 sel_a52 sel_b52 fen13 tap52 vpwr vss ldu
xu53 f53 f54 ra54 ra53 rb54 rb53 sel_a53 sel_b53 fen13 tap53 vpwr vss ldu
xu54 f54 f55 ra55 ra54 rb55 rb54 sel_a54 sel_b54 fen13 tap54 vpwr vss ldu
xu55 f55 f56 ra56 ra55 rb56 rb55 sel_a55 sel_b55 fen13 tap55 vpwr vss ldu
xu56 f56 f57 ra57 ra56 rb57 rb56 sel_a56 sel_b56 fen14 tap56 vpwr vss ldu
xu57 f57 f58 ra58 ra57 rb58 rb57 sel_a57 sel_b57 fen14 tap57 vpwr vss ldu
xu58 f58 f59 ra59 ra58 rb59 rb58 sel_a58 sel_b58 fen14 tap58 vpwr vss ldu
xu59 f59 f60 ra60 ra59 rb60 rb59 sel_a59 sel_b59 fen14 tap59 vpwr vss ldu
xu60 f60 f61 ra61 ra60 rb61 rb60 sel_a60 sel_b60 fen15 tap60 vpwr vss ldu
xu61 f61 f62 ra62 ra61 rb62 rb61 sel_a61 sel_b61 fen15 tap61 vpwr vss ldu
xu62 f62 f63 ra63 ra62 rb63 rb62 sel_a62 sel_b62 fen15 tap62 vpwr vss ldu
xu63 f63 f64 vss ra63 vpwr rb63 sel_a63 sel_b63 fen15 tap63 vpwr vss ldu

* Load the last forward node with a spare unit, so that unit 63 sees the same load as the rest.
* Its forward NAND is held off, since nothing reads its output. A held-off unit loads
* its input less than a running one, so tap 63 comes about 5 ps early at typical,
* which only a capture overrun reaches.
xspare f64 spare_f vss spare_ra vpwr spare_rb vss vss vss spare_tap vpwr vss ldu

* select latches
xla0 turn_a0 tap0 rst_b sel_a0 selb_a0 vpwr vss latch
xlb0 turn_b0 tap0 rst_b sel_b0 selb_b0 vpwr vss latch
xla1 turn_a1 tap1 rst_b sel_a1 selb_a1 vpwr vss latch
xlb1 turn_b1 tap1 rst_b sel_b1 selb_b1 vpwr vss latch
xla2 turn_a2 tap2 rst_b sel_a2 selb_a2 vpwr vss latch
xlb2 turn_b2 tap2 rst_b sel_b2 selb_b2 vpwr vss latch
xla3 turn_a3 tap3 rst_b sel_a3 selb_a3 vpwr vss latch
xlb3 turn_b3 tap3 rst_b sel_b3 selb_b3 vpwr vss latch
xla4 turn_a4 tap4 rst_b sel_a4 selb_a4 vpwr vss latch
xlb4 turn_b4 tap4 rst_b sel_b4 selb_b4 vpwr vss latch
xla5 turn_a5 tap5 rst_b sel_a5 selb_a5 vpwr vss latch
xlb5 turn_b5 tap5 rst_b sel_b5 selb_b5 vpwr vss latch
xla6 turn_a6 tap6 rst_b sel_a6 selb_a6 vpwr vss latch
xlb6 turn_b6 tap6 rst_b sel_b6 selb_b6 vpwr vss latch
xla7 turn_a7 tap7 rst_b sel_a7 selb_a7 vpwr vss latch
xlb7 turn_b7 tap7 rst_b sel_b7 selb_b7 vpwr vss latch
xla8 turn_a8 tap8 rst_b sel_a8 selb_a8 vpwr vss latch
xlb8 turn_b8 tap8 rst_b sel_b8 selb_b8 vpwr vss latch
xla9 turn_a9 tap9 rst_b sel_a9 selb_a9 vpwr vss latch
xlb9 turn_b9 tap9 rst_b sel_b9 selb_b9 vpwr vss latch
xla10 turn_a10 tap10 rst_b sel_a10 selb_a10 vpwr vss latch
xlb10 turn_b10 tap10 rst_b sel_b10 selb_b10 vpwr vss latch
xla11 turn_a11 tap11 rst_b sel_a11 selb_a11 vpwr vss latch
xlb11 turn_b11 tap11 rst_b sel_b11 selb_b11 vpwr vss latch
xla12 turn_a12 tap12 rst_b sel_a12 selb_a12 vpwr vss latch
xlb12 turn_b12 tap12 rst_b sel_b12 selb_b12 vpwr vss latch
xla13 turn_a13 tap13 rst_b sel_a13 selb_a13 vpwr vss latch
xlb13 turn_b13 tap13 rst_b sel_b13 selb_b13 vpwr vss latch
xla14 turn_a14 tap14 rst_b sel_a14 selb_a14 vpwr vss latch
xlb14 turn_b14 tap14 rst_b sel_b14 selb_b14 vpwr vss latch
xla15 turn_a15 tap15 rst_b sel_a15 selb_a15 vpwr vss latch
xlb15 turn_b15 tap15 rst_b sel_b15 selb_b15 vpwr vss latch
xla16 turn_a16 tap16 rst_b sel_a16 selb_a16 vpwr vss latch
xlb16 turn_b16 tap16 rst_b sel_b16 selb_b16 vpwr vss latch
xla17 turn_a17 tap17 rst_b sel_a17 selb_a17 vpwr vss latch
xlb17 turn_b17 tap17 rst_b sel_b17 selb_b17 vpwr vss latch
xla18 turn_a18 tap18 rst_b sel_a18 selb_a18 vpwr vss latch
xlb18 turn_b18 tap18 rst_b sel_b18 selb_b18 vpwr vss latch
xla19 turn_a19 tap19 rst_b sel_a19 selb_a19 vpwr vss latch
xlb19 turn_b19 tap19 rst_b sel_b19 selb_b19 vpwr vss latch
xla20 turn_a20 tap20 rst_b sel_a20 selb_a20 vpwr vss latch
xlb20 turn_b20 tap20 rst_b sel_b20 selb_b20 vpwr vss latch
xla21 turn_a21 tap21 rst_b sel_a21 selb_a21 vpwr vss latch
xlb21 turn_b21 tap21 rst_b sel_b21 selb_b21 vpwr vss latch
xla22 turn_a22 tap22 rst_b sel_a22 selb_a22 vpwr vss latch
xlb22 turn_b22 tap22 rst_b sel_b22 selb_b22 vpwr vss latch
xla23 turn_a23 tap23 rst_b sel_a23 selb_a23 vpwr vss latch
xlb23 turn_b23 tap23 rst_b sel_b23 selb_b23 vpwr vss latch
xla24 turn_a24 tap24 rst_b sel_a24 selb_a24 vpwr vss latch
xlb24 turn_b24 tap24 rst_b sel_b24 selb_b24 vpwr vss latch
xla25 turn_a25 tap25 rst_b sel_a25 selb_a25 vpwr vss latch
xlb25 turn_b25 tap25 rst_b sel_b25 selb_b25 vpwr vss latch
xla26 turn_a26 tap26 rst_b sel_a26 selb_a26 vpwr vss latch
xlb26 turn_b26 tap26 rst_b sel_b26 selb_b26 vpwr vss latch
xla27 turn_a27 tap27 rst_b sel_a27 selb_a27 vpwr vss latch
xlb27 turn_b27 tap27 rst_b sel_b27 selb_b27 vpwr vss latch
xla28 turn_a28 tap28 rst_b sel_a28 selb_a28 vpwr vss latch
xlb28 turn_b28 tap28 rst_b sel_b28 selb_b28 vpwr vss latch
xla29 turn_a29 tap29 rst_b sel_a29 selb_a29 vpwr vss latch
xlb29 turn_b29 tap29 rst_b sel_b29 selb_b29 vpwr vss latch
xla30 turn_a30 tap30 rst_b sel_a30 selb_a30 vpwr vss latch
xlb30 turn_b30 tap30 rst_b sel_b30 selb_b30 vpwr vss latch
xla31 turn_a31 tap31 rst_b sel_a31 selb_a31 vpwr vss latch
xlb31 turn_b31 tap31 rst_b sel_b31 selb_b31 vpwr vss latch
xla32 turn_a32 tap32 rst_b sel_a32 selb_a32 vpwr vss latch
xlb32 turn_b32 tap32 rst_b sel_b32 selb_b32 vpwr vss latch
xla33 turn_a33 tap33 rst_b sel_a33 selb_a33 vpwr vss latch
xlb33 turn_b33 tap33 rst_b sel_b33 selb_b33 vpwr vss latch
xla34 turn_a34 tap34 rst_b sel_a34 selb_a34 vpwr vss latch
xlb34 turn_b34 tap34 rst_b sel_b34 selb_b34 vpwr vss latch
xla35 turn_a35 tap35 rst_b sel_a35 selb_a35 vpwr vss latch
xlb35 turn_b35 tap35 rst_b sel_b35 selb_b35 vpwr vss latch
xla36 turn_a36 tap36 rst_b sel_a36 selb_a36 vpwr vss latch
xlb36 turn_b36 tap36 rst_b sel_b36 selb_b36 vpwr vss latch
xla37 turn_a37 tap37 rst_b sel_a37 selb_a37 vpwr vss latch
xlb37 turn_b37 tap37 rst_b sel_b37 selb_b37 vpwr vss latch
xla38 turn_a38 tap38 rst_b sel_a38 selb_a38 vpwr vss latch
xlb38 turn_b38 tap38 rst_b sel_b38 selb_b38 vpwr vss latch
xla39 turn_a39 tap39 rst_b sel_a39 selb_a39 vpwr vss latch
xlb39 turn_b39 tap39 rst_b sel_b39 selb_b39 vpwr vss latch
xla40 turn_a40 tap40 rst_b sel_a40 selb_a40 vpwr vss latch
xlb40 turn_b40 tap40 rst_b sel_b40 selb_b40 vpwr vss latch
xla41 turn_a41 tap41 rst_b sel_a41 selb_a41 vpwr vss latch
xlb41 turn_b41 tap41 rst_b sel_b41 selb_b41 vpwr vss latch
xla42 turn_a42 tap42 rst_b sel_a42 selb_a42 vpwr vss latch
xlb42 turn_b42 tap42 rst_b sel_b42 selb_b42 vpwr vss latch
xla43 turn_a43 tap43 rst_b sel_a43 selb_a43 vpwr vss latch
xlb43 turn_b43 tap43 rst_b sel_b43 selb_b43 vpwr vss latch
xla44 turn_a44 tap44 rst_b sel_a44 selb_a44 vpwr vss latch
xlb44 turn_b44 tap44 rst_b sel_b44 selb_b44 vpwr vss latch
xla45 turn_a45 tap45 rst_b sel_a45 selb_a45 vpwr vss latch
xlb45 turn_b45 tap45 rst_b sel_b45 selb_b45 vpwr vss latch
xla46 turn_a46 tap46 rst_b sel_a46 selb_a46 vpwr vss latch
xlb46 turn_b46 tap46 rst_b sel_b46 selb_b46 vpwr vss latch
xla47 turn_a47 tap47 rst_b sel_a47 selb_a47 vpwr vss latch
xlb47 turn_b47 tap47 rst_b sel_b47 selb_b47 vpwr vss latch
xla48 turn_a48 tap48 rst_b sel_a48 selb_a48 vpwr vss latch
xlb48 turn_b48 tap48 rst_b sel_b48 selb_b48 vpwr vss latch
xla49 turn_a49 tap49 rst_b sel_a49 selb_a49 vpwr vss latch
xlb49 turn_b49 tap49 rst_b sel_b49 selb_b49 vpwr vss latch
xla50 turn_a50 tap50 rst_b sel_a50 selb_a50 vpwr vss latch
xlb50 turn_b50 tap50 rst_b sel_b50 selb_b50 vpwr vss latch
xla51 turn_a51 tap51 rst_b sel_a51 selb_a51 vpwr vss latch
xlb51 turn_b51 tap51 rst_b sel_b51 selb_b51 vpwr vss latch
xla52 turn_a52 tap52 rst_b sel_a52 selb_a52 vpwr vss latch
xlb52 turn_b52 tap52 rst_b sel_b52 selb_b52 vpwr vss latch
xla53 turn_a53 tap53 rst_b sel_a53 selb_a53 vpwr vss latch
xlb53 turn_b53 tap53 rst_b sel_b53 selb_b53 vpwr vss latch
xla54 turn_a54 tap54 rst_b sel_a54 selb_a54 vpwr vss latch
xlb54 turn_b54 tap54 rst_b sel_b54 selb_b54 vpwr vss latch
xla55 turn_a55 tap55 rst_b sel_a55 selb_a55 vpwr vss latch
xlb55 turn_b55 tap55 rst_b sel_b55 selb_b55 vpwr vss latch
xla56 turn_a56 tap56 rst_b sel_a56 selb_a56 vpwr vss latch
xlb56 turn_b56 tap56 rst_b sel_b56 selb_b56 vpwr vss latch
xla57 turn_a57 tap57 rst_b sel_a57 selb_a57 vpwr vss latch
xlb57 turn_b57 tap57 rst_b sel_b57 selb_b57 vpwr vss latch
xla58 turn_a58 tap58 rst_b sel_a58 selb_a58 vpwr vss latch
xlb58 turn_b58 tap58 rst_b sel_b58 selb_b58 vpwr vss latch
xla59 turn_a59 tap59 rst_b sel_a59 selb_a59 vpwr vss latch
xlb59 turn_b59 tap59 rst_b sel_b59 selb_b59 vpwr vss latch
xla60 turn_a60 tap60 rst_b sel_a60 selb_a60 vpwr vss latch
xlb60 turn_b60 tap60 rst_b sel_b60 selb_b60 vpwr vss latch
xla61 turn_a61 tap61 rst_b sel_a61 selb_a61 vpwr vss latch
xlb61 turn_b61 tap61 rst_b sel_b61 selb_b61 vpwr vss latch
xla62 turn_a62 tap62 rst_b sel_a62 selb_a62 vpwr vss latch
xlb62 turn_b62 tap62 rst_b sel_b62 selb_b62 vpwr vss latch
xla63 turn_a63 tap63 rst_b sel_a63 selb_a63 vpwr vss latch
xlb63 turn_b63 tap63 rst_b sel_b63 selb_b63 vpwr vss latch

* wiring
cw_rst rst_b vss 150f $ reset net along 64 units, about 1 mm
cw_tap0 tap0 vss 1f $ tap to its two latches
cw_tap1 tap1 vss 1f $ tap to its two latches
cw_tap2 tap2 vss 1f $ tap to its two latches
cw_tap3 tap3 vss 1f $ tap to its two latches
cw_tap4 tap4 vss 1f $ tap to its two latches
cw_tap5 tap5 vss 1f $ tap to its two latches
cw_tap6 tap6 vss 1f $ tap to its two latches
cw_tap7 tap7 vss 1f $ tap to its two latches
cw_tap8 tap8 vss 1f $ tap to its two latches
cw_tap9 tap9 vss 1f $ tap to its two latches
cw_tap10 tap10 vss 1f $ tap to its two latches
cw_tap11 tap11 vss 1f $ tap to its two latches
cw_tap12 tap12 vss 1f $ tap to its two latches
cw_tap13 tap13 vss 1f $ tap to its two latches
cw_tap14 tap14 vss 1f $ tap to its two latches
cw_tap15 tap15 vss 1f $ tap to its two latches
cw_tap16 tap16 vss 1f $ tap to its two latches
cw_tap17 tap17 vss 1f $ tap to its two latches
cw_tap18 tap18 vss 1f $ tap to its two latches
cw_tap19 tap19 vss 1f $ tap to its two latches
cw_tap20 tap20 vss 1f $ tap to its two latches
cw_tap21 tap21 vss 1f $ tap to its two latches
cw_tap22 tap22 vss 1f $ tap to its two latches
cw_tap23 tap23 vss 1f $ tap to its two latches
cw_tap24 tap24 vss 1f $ tap to its two latches
cw_tap25 tap25 vss 1f $ tap to its two latches
cw_tap26 tap26 vss 1f $ tap to its two latches
cw_tap27 tap27 vss 1f $ tap to its two latches
cw_tap28 tap28 vss 1f $ tap to its two latches
cw_tap29 tap29 vss 1f $ tap to its two latches
cw_tap30 tap30 vss 1f $ tap to its two latches
cw_tap31 tap31 vss 1f $ tap to its two latches
cw_tap32 tap32 vss 1f $ tap to its two latches
cw_tap33 tap33 vss 1f $ tap to its two latches
cw_tap34 tap34 vss 1f $ tap to its two latches
cw_tap35 tap35 vss 1f $ tap to its two latches
cw_tap36 tap36 vss 1f $ tap to its two latches
cw_tap37 tap37 vss 1f $ tap to its two latches
cw_tap38 tap38 vss 1f $ tap to its two latches
cw_tap39 tap39 vss 1f $ tap to its two latches
cw_tap40 tap40 vss 1f $ tap to its two latches
cw_tap41 tap41 vss 1f $ tap to its two latches
cw_tap42 tap42 vss 1f $ tap to its two latches
cw_tap43 tap43 vss 1f $ tap to its two latches
cw_tap44 tap44 vss 1f $ tap to its two latches
cw_tap45 tap45 vss 1f $ tap to its two latches
cw_tap46 tap46 vss 1f $ tap to its two latches
cw_tap47 tap47 vss 1f $ tap to its two latches
cw_tap48 tap48 vss 1f $ tap to its two latches
cw_tap49 tap49 vss 1f $ tap to its two latches
cw_tap50 tap50 vss 1f $ tap to its two latches
cw_tap51 tap51 vss 1f $ tap to its two latches
cw_tap52 tap52 vss 1f $ tap to its two latches
cw_tap53 tap53 vss 1f $ tap to its two latches
cw_tap54 tap54 vss 1f $ tap to its two latches
cw_tap55 tap55 vss 1f $ tap to its two latches
cw_tap56 tap56 vss 1f $ tap to its two latches
cw_tap57 tap57 vss 1f $ tap to its two latches
cw_tap58 tap58 vss 1f $ tap to its two latches
cw_tap59 tap59 vss 1f $ tap to its two latches
cw_tap60 tap60 vss 1f $ tap to its two latches
cw_tap61 tap61 vss 1f $ tap to its two latches
cw_tap62 tap62 vss 1f $ tap to its two latches
cw_tap63 tap63 vss 1f $ tap to its two latches

.ends line
