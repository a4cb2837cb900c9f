v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -110 200 -70 {lab=VDD}
N 200 70 200 110 {lab=VSS}
N 60 0 100 0 {lab=VCTRL}
N 300 0 340 0 {lab=CLK}
C {ring_combined.sym} 200 0 0 0 {name=x1}
C {devices/iopin.sym} 200 -110 3 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 110 1 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 0 0 0 {name=p3 lab=VCTRL}
C {devices/opin.sym} 340 0 0 0 {name=p4 lab=CLK}
