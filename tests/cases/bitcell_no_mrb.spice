* cells of a made-up bench: a buffer and the bitcell
.subckt inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=0.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=0.84
.ends
.subckt bitcell BL WL WWLB WWL VVSS VDDA VDD VSS VSSA
XMPA QB Q VDDA VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1
XMNA QB Q VSSA VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1
XMAR BL WL X VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1.26 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMAW X WWL Q VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 mult=1 m=1
.ends
