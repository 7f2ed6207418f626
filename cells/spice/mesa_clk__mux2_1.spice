* mesa_clk__mux2_1: glitch-free 2:1 clock mux with a held select, RESET_B low clears both synchronisers
* Each side has two flip-flops of mesa_clk__div2_1's drawing, clocked on the falling edge of its own clock
* through a side inverter. A flip-flop's s2 carries the sampled D, and its reset input low forces s2 high, so the
* synchronisers carry the inverse of each side's request: en0b = s2 of stage 02, en1b = s2 of stage 12.
* The synchronisers are reset by ready, which falls with RESET_B and rises only once the held select has
* closed after the release and hs and hsb stand more than a threshold apart.

.subckt mesa_clk__mux2_1 A0 A1 RESET_B S VGND VNB VPB VPWR X
* side inverters, two in parallel on each side, in the top halves of both stages
XMA0N1 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA0P1 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMA0N2 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA0P2 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMA1N1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1P1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMA1N2 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1P2 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* stage 01: D = d0b, s2 = q01
XM01N1 c01 a0b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01P1 c01 a0b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01P2 a1_01 d0b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01P3 m1_01 a0b a1_01 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01N3 m1_01 c01 b1_01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01N2 b1_01 d0b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01P4 m2_01 m1_01 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01P5 m2_01 ready VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01N4 m2_01 ready c1_01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01N5 c1_01 m1_01 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01P6 a2_01 m2_01 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01P7 m1_01 c01 a2_01 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01N7 m1_01 a0b b2_01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01N6 b2_01 m2_01 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01P8 a3_01 m2_01 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01P9 s1_01 c01 a3_01 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01N9 s1_01 a0b b3_01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01N8 b3_01 m2_01 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01P10 q01 s1_01 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01P11 q01 ready VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01N10 q01 ready c2_01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01N11 c2_01 s1_01 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01P12 a4_01 q01 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01P13 s1_01 a0b a4_01 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM01N13 s1_01 c01 b4_01 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM01N12 b4_01 q01 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 02: D = q01, s2 = en0b
XM02N1 c02 a0b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02P1 c02 a0b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02P2 a1_02 q01 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02P3 m1_02 a0b a1_02 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02N3 m1_02 c02 b1_02 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02N2 b1_02 q01 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02P4 m2_02 m1_02 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02P5 m2_02 ready VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02N4 m2_02 ready c1_02 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02N5 c1_02 m1_02 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02P6 a2_02 m2_02 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02P7 m1_02 c02 a2_02 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02N7 m1_02 a0b b2_02 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02N6 b2_02 m2_02 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02P8 a3_02 m2_02 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02P9 s1_02 c02 a3_02 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02N9 s1_02 a0b b3_02 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02N8 b3_02 m2_02 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02P10 en0b s1_02 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02P11 en0b ready VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02N10 en0b ready c2_02 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02N11 c2_02 s1_02 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02P12 a4_02 en0b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02P13 s1_02 a0b a4_02 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM02N13 s1_02 c02 b4_02 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM02N12 b4_02 en0b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 11: D = d1b, s2 = q11
XM11N1 c11 a1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11P1 c11 a1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11P2 a1_11 d1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11P3 m1_11 a1b a1_11 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11N3 m1_11 c11 b1_11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11N2 b1_11 d1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11P4 m2_11 m1_11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11P5 m2_11 ready VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11N4 m2_11 ready c1_11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11N5 c1_11 m1_11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11P6 a2_11 m2_11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11P7 m1_11 c11 a2_11 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11N7 m1_11 a1b b2_11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11N6 b2_11 m2_11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11P8 a3_11 m2_11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11P9 s1_11 c11 a3_11 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11N9 s1_11 a1b b3_11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11N8 b3_11 m2_11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11P10 q11 s1_11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11P11 q11 ready VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11N10 q11 ready c2_11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11N11 c2_11 s1_11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11P12 a4_11 q11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11P13 s1_11 a1b a4_11 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM11N13 s1_11 c11 b4_11 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM11N12 b4_11 q11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 12: D = q11, s2 = en1b
XM12N1 c12 a1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12P1 c12 a1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12P2 a1_12 q11 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12P3 m1_12 a1b a1_12 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12N3 m1_12 c12 b1_12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12N2 b1_12 q11 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12P4 m2_12 m1_12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12P5 m2_12 ready VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12N4 m2_12 ready c1_12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12N5 c1_12 m1_12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12P6 a2_12 m2_12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12P7 m1_12 c12 a2_12 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12N7 m1_12 a1b b2_12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12N6 b2_12 m2_12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12P8 a3_12 m2_12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12P9 s1_12 c12 a3_12 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12N9 s1_12 a1b b3_12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12N8 b3_12 m2_12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12P10 en1b s1_12 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12P11 en1b ready VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12N10 en1b ready c2_12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12N11 c2_12 s1_12 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12P12 a4_12 en1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12P13 s1_12 a1b a4_12 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XM12N13 s1_12 c12 b4_12 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM12N12 b4_12 en1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ready: readyb = !(ready & RESET_B | gb & decided). RESET_B low clears it at once. After the release it is set
* through gb, once the latch has closed, and through a pair of nfets whose sources sit on hs and hsb, which
* conduct only while the two stand more than a threshold apart, so an undecided latch keeps the synchronisers in
* reset. From the release to the set readyb holds its level on its own capacitance.
XMRP1 readyb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMRN1 readyb ready n_r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRN2 n_r RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRN3 readyb gb n_s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRN4 n_s1 hs hsb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRN5 readyb gb n_s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMRN6 n_s2 hsb hs VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the synchronisers' reset: sixteen gates and the channels over both sides
XMRIP ready readyb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMRIN ready readyb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15

* requests: side 0 wants the clock while the held select is 0 and en1 is low, side 1 while it is 1 and en0 is low
XMD0P1 d0b hsb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD0P2 d0b en1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD0N1 d0b hsb n_d0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD0N2 n_d0 en1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD1P1 d1b hs VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD1P2 d1b en0b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMD1N1 d1b hs n_d1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD1N2 n_d1 en0b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* held select: a latch of clocked inverters, open while g is high
XMH1P1 h1 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH1P2 hsb gb h1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH1N2 hsb g h2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH1N1 h2 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH2P hs hsb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH2N hs hsb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH3P1 h3 hs VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH3P2 hsb g h3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMH3N2 hsb gb h4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMH3N1 h4 hs VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* latch enable: open while RESET_B is low or the handover to the held side has finished,
* g = !(RESET_B & (hsb | en1b) & (hs | en0b)). g closes two stages after hsb moves and hs one, so hs has
* settled before the keeper takes over.
XMGP1 g RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMGP2 p_g1 en1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMGP3 g hsb p_g1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMGP4 p_g2 hs VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMGP5 g en0b p_g2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMGN1 g hsb n_g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGN2 g en1b n_g1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGN3 n_g1 RESET_B n_g2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGN4 n_g2 hs VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGN5 n_g2 en0b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGBP gb g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMGBN gb g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* output: X = A0 & en0 | A1 & en1, as an OAI22 of the inverted clocks and enables
XMXP1 p_x0 a0b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMXP2 X en0b p_x0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMXP3 p_x1 a1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMXP4 X en1b p_x1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMXN1 X a0b n_x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMXN2 X en0b n_x VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMXN3 n_x a1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMXN4 n_x en1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
