* threshold against channel length, SKY130 storage, access and periphery devices
* Constant-current threshold: Vt is the |Vgs| at which |Id| = 100 nA * W/L with |Vds| = 0.55 V.
* benches/vth_length.tcl swaps the section, temperature and seed per run and extracts Vt from the sweep.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option seed=1
.option num_threads=1

* nMOS gate and drain, pMOS mirrored below ground with source and body at 0
vgn gn 0 0
egp gp 0 gn 0 -1
vdn dn 0 0.55
vdp dp 0 -0.55

* nfet_01v8 W=0.42
vn_42_15 dn dn_42_15 0
xn_42_15 dn_42_15 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vn_42_18 dn dn_42_18 0
xn_42_18 dn_42_18 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vn_42_25 dn dn_42_25 0
xn_42_25 dn_42_25 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vn_42_35 dn dn_42_35 0
xn_42_35 dn_42_35 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vn_42_50 dn dn_42_50 0
xn_42_50 dn_42_50 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vn_42_70 dn dn_42_70 0
xn_42_70 dn_42_70 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vn_42_100 dn dn_42_100 0
xn_42_100 dn_42_100 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vn_42_200 dn dn_42_200 0
xn_42_200 dn_42_200 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet_01v8_lvt W=0.42
vnl_42_15 dn dnl_42_15 0
xnl_42_15 dnl_42_15 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnl_42_18 dn dnl_42_18 0
xnl_42_18 dnl_42_18 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnl_42_25 dn dnl_42_25 0
xnl_42_25 dnl_42_25 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnl_42_35 dn dnl_42_35 0
xnl_42_35 dnl_42_35 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnl_42_50 dn dnl_42_50 0
xnl_42_50 dnl_42_50 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnl_42_70 dn dnl_42_70 0
xnl_42_70 dnl_42_70 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnl_42_100 dn dnl_42_100 0
xnl_42_100 dnl_42_100 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vnl_42_200 dn dnl_42_200 0
xnl_42_200 dnl_42_200 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8 W=0.42
vp_42_15 dp dp_42_15 0
xp_42_15 dp_42_15 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp_42_18 dp dp_42_18 0
xp_42_18 dp_42_18 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp_42_25 dp dp_42_25 0
xp_42_25 dp_42_25 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp_42_35 dp dp_42_35 0
xp_42_35 dp_42_35 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp_42_50 dp dp_42_50 0
xp_42_50 dp_42_50 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp_42_70 dp dp_42_70 0
xp_42_70 dp_42_70 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp_42_100 dp dp_42_100 0
xp_42_100 dp_42_100 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vp_42_200 dp dp_42_200 0
xp_42_200 dp_42_200 gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8_lvt W=0.42
vpl_42_35 dp dpl_42_35 0
xpl_42_35 dpl_42_35 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vpl_42_50 dp dpl_42_50 0
xpl_42_50 dpl_42_50 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vpl_42_70 dp dpl_42_70 0
xpl_42_70 dpl_42_70 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vpl_42_100 dp dpl_42_100 0
xpl_42_100 dpl_42_100 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vpl_42_200 dp dpl_42_200 0
xpl_42_200 dpl_42_200 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet_01v8 W=1.0
vn_100_15 dn dn_100_15 0
xn_100_15 dn_100_15 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn_100_18 dn dn_100_18 0
xn_100_18 dn_100_18 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn_100_25 dn dn_100_25 0
xn_100_25 dn_100_25 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn_100_35 dn dn_100_35 0
xn_100_35 dn_100_35 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn_100_50 dn dn_100_50 0
xn_100_50 dn_100_50 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn_100_70 dn dn_100_70 0
xn_100_70 dn_100_70 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn_100_100 dn dn_100_100 0
xn_100_100 dn_100_100 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vn_100_200 dn dn_100_200 0
xn_100_200 dn_100_200 gn 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet_01v8_lvt W=1.0
vnl_100_15 dn dnl_100_15 0
xnl_100_15 dnl_100_15 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl_100_18 dn dnl_100_18 0
xnl_100_18 dnl_100_18 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl_100_25 dn dnl_100_25 0
xnl_100_25 dnl_100_25 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl_100_35 dn dnl_100_35 0
xnl_100_35 dnl_100_35 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl_100_50 dn dnl_100_50 0
xnl_100_50 dnl_100_50 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl_100_70 dn dnl_100_70 0
xnl_100_70 dnl_100_70 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl_100_100 dn dnl_100_100 0
xnl_100_100 dnl_100_100 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnl_100_200 dn dnl_100_200 0
xnl_100_200 dnl_100_200 gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet_01v8 W=1.0
vp_100_15 dp dp_100_15 0
xp_100_15 dp_100_15 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp_100_18 dp dp_100_18 0
xp_100_18 dp_100_18 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp_100_25 dp dp_100_25 0
xp_100_25 dp_100_25 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp_100_35 dp dp_100_35 0
xp_100_35 dp_100_35 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp_100_50 dp dp_100_50 0
xp_100_50 dp_100_50 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp_100_70 dp dp_100_70 0
xp_100_70 dp_100_70 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=0.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp_100_100 dp dp_100_100 0
xp_100_100 dp_100_100 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vp_100_200 dp dp_100_200 0
xp_100_200 dp_100_200 gp 0 0 sky130_fd_pr__pfet_01v8 w=1.0 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet_01v8_lvt W=1.0
vpl_100_35 dp dpl_100_35 0
xpl_100_35 dpl_100_35 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpl_100_50 dp dpl_100_50 0
xpl_100_50 dpl_100_50 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpl_100_70 dp dpl_100_70 0
xpl_100_70 dpl_100_70 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpl_100_100 dp dpl_100_100 0
xpl_100_100 dpl_100_100 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpl_100_200 dp dpl_100_200 0
xpl_100_200 dpl_100_200 gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1.0 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
dc vgn 0 1.4 2m
set wr_singlescale
set wr_vecnames
wrdata vth_length.out all
.endc

.end
