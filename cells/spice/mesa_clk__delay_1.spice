* mesa_clk__delay_1: non-inverting delay, four inverters, stages 2 and 3 long-channel
* Sizes from the schematic sweep in doc/studies.rst.

.subckt mesa_clk__delay_1 A VGND VNB VPB VPWR X
* stage 1
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* stage 2
XMN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.5
* stage 3
XMN3 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XMP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5
* stage 4
XMN4 X n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP4 X n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends
