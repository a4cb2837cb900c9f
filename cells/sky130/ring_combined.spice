* ring_combined for SKY130, written by hand for the first cut, before the sizing tool exists
* Sizes are hand-picked for f0 and current; the supply cancellation is not tuned yet.

.subckt ring_combined VDD VSS VCTRL CLK

* VCTRL FILTER
* CF sits on the cell's own VSS, so fast ground bounce moves the inner VCTRL with VSS
XRF VCTRL VCI VSS sky130_fd_pr__res_xhigh_po_0p35 l=17
XCF VCI VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* BIAS MIRROR
XMB6 PBIAS VCI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XMB5 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1

* STARVED STAGE
XMPS SP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1
XMPW N1 N3 SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMNW N1 N3 SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMNS SN VCI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1

* BASIC STAGES
XMP1 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMN1 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMP2 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XMN2 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5

* LOADS
XC1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2 N2 VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC3 N3 VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* OUTPUT BUFFER
XMPB CLK N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNB CLK N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends ring_combined
