* Die 2 turn control
.subckt turn2 rst_b sense oe vdd vss

* Buffer sense
Xsap sb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
Xsan sb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xscp sbuf sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
Xscn sbuf sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* Time a preamble
XRa1 sbuf ta1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, one of eight that set t_arm
XRa2 ta1 ta2 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, one of eight that set t_arm
XRa3 ta2 ta3 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, one of eight that set t_arm
XRa4 ta3 ta4 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, one of eight that set t_arm
XRa5 ta4 ta5 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, one of eight that set t_arm
XRa6 ta5 ta6 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, one of eight that set t_arm
XRa7 ta6 ta7 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, one of eight that set t_arm
XRa8 ta7 ta vss sky130_fd_pr__res_high_po_0p35 l=50 $ 51 kohm, one of eight that set t_arm
XCa ta vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF arming timer
Xad ta sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears the timer in a low phase
Xasp1 aspm ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.3 $ upper stack
Xasp2 tarmn ta aspm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.3 pd=2.26 $ upper stack
Xasp3 aspm tarmn vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ sets the low threshold
Xasn1 asnm ta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ lower stack
Xasn2 tarmn ta asnm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ lower stack
Xasn3 asnm tarmn vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ sets the high threshold

* Time the quiet channel
XRq sb tq vss sky130_fd_pr__res_high_po_0p35 l=49 $ 50 kohm sets t_quiet
XCq tq vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF quiet timer
Xqd tq sbuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clears the timer in a high phase
Xqsp1 qspm tq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.3 $ upper stack
Xqsp2 quietb tq qspm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.3 pd=2.26 $ upper stack
Xqsp3 qspm quietb vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ sets the low threshold
Xqsn1 qsnm tq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ lower stack
Xqsn2 quietb tq qsnm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ lower stack
Xqsn3 qsnm quietb vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ sets the high threshold
Xqip quiet quietb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
Xqin quiet quietb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* Request arming
Xrspa setn rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xrspb setn tarmn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xrsna setn rst_b rss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
Xrsnb rss tarmn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
Xrip setb setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
Xrin setb setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xrrpa clrb sbuf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xrrpb clrb tarmn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xrrpc clrb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xrrna clrb sbuf rrs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
Xrrnb rrs tarmn rrt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.063 ps=0.3 pd=0.3 $ minimum
Xrrnc rrt rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
Xrqpa req setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch
Xrqpb req reqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch
Xrqna req setb rqs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ latch
Xrqnb rqs reqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ latch
Xrbpa reqb clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch
Xrbpb reqb req vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch
Xrbna reqb clrb rbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ latch
Xrbnb rbs req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ latch

* Arm
Xas2pa armsb req vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xas2pb armsb quiet vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xas2pc armsb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xas2na armsb req as2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
Xas2nb as2s quiet as2t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.063 ps=0.3 pd=0.3 $ minimum
Xas2nc as2t rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
Xacpa armcn rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xacpb armcn doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xacna armcn rst_b acs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
Xacnb acs doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
Xaip armcb armcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
Xain armcb armcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xalpa armed armsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch
Xalpb armed armedb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch
Xalna armed armsb als vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ latch
Xalnb als armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ latch
Xblpa armedb armcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch
Xblpb armedb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ latch
Xblna armedb armcb bls vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ latch
Xblnb bls armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ latch

* Count falling sense edges
Xf1min f1ma sbuf vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
Xf1mip f1ma sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
Xf1mgpa f1mb f1ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xf1mgpb f1mb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xf1mgna f1mb f1ma f1mgs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
Xf1mgnb f1mgs armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
Xf1mfp f1mc f1mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper
Xf1mfn f1mc f1mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper
Xf1mkn f1ma sb f1mc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper pass gate
Xf1mkp f1ma sbuf f1mc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper pass gate
Xf1sin f1sa sb f1mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
Xf1sip f1sa sbuf f1mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
Xf1sgpa f1sgs f1sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.3 $ drives output logic
Xf1sgpb first armedb f1sgs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.3 pd=2.26 $ drives output logic
Xf1sgna first f1sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives output logic
Xf1sgnb first armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives output logic
Xf1sfp f1sc first vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper
Xf1sfn f1sc first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper
Xf1skn f1sa sbuf f1sc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper pass gate
Xf1skp f1sa sb f1sc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper pass gate
Xf2min f2ma sbuf first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
Xf2mip f2ma sb first vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
Xf2mgpa f2mb f2ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xf2mgpb f2mb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xf2mgna f2mb f2ma f2mgs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
Xf2mgnb f2mgs armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
Xf2mfp f2mc f2mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper
Xf2mfn f2mc f2mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper
Xf2mkn f2ma sb f2mc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper pass gate
Xf2mkp f2ma sbuf f2mc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper pass gate
Xf2sin f2sa sb f2mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
Xf2sip f2sa sbuf f2mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
Xf2sgpa f2sgs f2sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.126 ps=2.26 pd=0.3 $ drives output logic
Xf2sgpb done armedb f2sgs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.126 ad=0.2436 ps=0.3 pd=2.26 $ drives output logic
Xf2sgna done f2sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives output logic
Xf2sgnb done armedb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives output logic
Xf2sfp f2sc done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper
Xf2sfn f2sc done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper
Xf2skn f2sa sbuf f2sc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper pass gate
Xf2skp f2sa sb f2sc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper pass gate
Xdnp doneb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum
Xdnn doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* Enable the return driver
Xoapa oen first vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xoapb oen doneb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xoana oen first oas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.063 ad=0.1218 ps=0.3 pd=1.42 $ minimum
Xoanb oas doneb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.063 ps=1.42 pd=0.3 $ minimum
Xobp oe oen vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ drives tx2 gates
Xobn oe oen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives tx2 gates
.ends turn2
