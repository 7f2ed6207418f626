* mesa_clk__div2_1: divide-by-2, Q toggles on the rising edge of CLK, RESET_B low clears Q
* Static master-slave flip-flop of clocked inverters with one clock inverter; D is the slave's node s1.
* Sizes from the schematic sweep in doc/studies.rst.

.subckt mesa_clk__div2_1 CLK RESET_B VGND VNB VPB VPWR Q
* clock inverter
XMN1 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master input, open while CLK is low; D is the slave's node s1
XMP2 a1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 m1 CLK a1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 m1 clkb b1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 b1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master NAND with RESET_B
XMP4 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 m2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 m2 RESET_B c1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 c1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master keeper, on while CLK is high
XMP6 a2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 m1 clkb a2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 m1 CLK b2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 b2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave input, open while CLK is high
XMP8 a3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.49 l=0.15
XMP9 s1 clkb a3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.49 l=0.15
XMN9 s1 CLK b3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 b3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave NAND with RESET_B
XMP10 s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 s2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 s2 RESET_B c2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 c2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave keeper, on while CLK is low
XMP12 a4 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP13 s1 CLK a4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN13 s1 clkb b4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 b4 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
XMN14 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
