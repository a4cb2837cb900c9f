.subckt ring_combined VDD VSS VCTRL CLK
XRF VCTRL VCI VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
XCF VCI VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMB6 PBIAS VCI SRS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XRS SRS VSS VSS sky130_fd_pr__res_high_po_0p35 l=3
XMB5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1
XRFF VDD FF VSS sky130_fd_pr__res_high_po_0p35 l=25
XMFF PBIAS VSS FF VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1
XMPX NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1
XMNX NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMPS SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1
XMPW N1 N3 SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XMNW N1 N3 SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMNS SN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
XMP1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
XMN1 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XMP2 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
XMN2 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMPB CLK N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XMNB CLK N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
.ends ring_combined
