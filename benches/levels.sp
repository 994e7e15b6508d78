Grunion-RX common-mode levels and saturation margins at the operating point
.include spice/grunion_rx.sp

* SUPPLY AND PHOTODIODES
vsupply vdd 0 {vdd}
ipd_p 0 inp 0
ipd_n 0 inn 0
cpd_p inp 0 200f
cpd_n inn 0 200f

* CLOCK STOPPED, RESET CODE HELD
vclk clk_src 0 0
rclk clk_src clk 50
vcmp_en cmp_en 0 0
vswap swap 0 0
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut inp inn outp outn clk cmp_en swap trim5 trim4 trim3 trim2 trim1 trim0 cmp vdd 0 grunion_rx

* CORE REPLICAS
* Extracted devices are renumbered, so each core, bias and DAC device is copied here as one
* finger of its own size and biased at its nodes' voltages from the first operating point.
* Inputs of the pair replicas sit on one side of the pair only; at the operating point both
* sides carry the same levels.
xr_s1tb r_s1tb_d r_s1tb_g 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1
xr_s1tc r_s1tc_d r_s1tc_g 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1
xr_s1p r_s1p_d r_s1p_g r_s1p_s 0 sky130_fd_pr__nfet_01v8_lvt w=3 nf=1 l=0.18
xr_s2tb r_s2tb_d r_s2tb_g 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1
xr_s2tc r_s2tc_d r_s2tc_g 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1
xr_s2p r_s2p_d r_s2p_g r_s2p_s 0 sky130_fd_pr__nfet_01v8_lvt w=5 nf=1 l=0.25
xr_c1t r_c1t_d r_c1t_g 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1
xr_c1a r_c1a_d r_c1a_g r_c1a_s 0 sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.5
xr_c1b r_c1b_d r_c1b_g r_c1b_s 0 sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.5
xr_c1o r_c1o_d r_c1o_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=0.5
xr_c1m r_c1m_d r_c1m_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=0.5
xr_c1n r_c1n_d r_c1n_g 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1
xr_c2t r_c2t_d r_c2t_g 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1
xr_c2a r_c2a_d r_c2a_g r_c2a_s 0 sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.5
xr_c2b r_c2b_d r_c2b_g r_c2b_s 0 sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=0.5
xr_c2o r_c2o_d r_c2o_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=0.5
xr_c2m r_c2m_d r_c2m_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 nf=1 l=0.5
xr_c2n r_c2n_d r_c2n_g 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=1 l=1

* BIAS AND DAC REPLICAS
xr_bm2 r_bm2_d r_bm2_g r_bm2_s 0 sky130_fd_pr__nfet_01v8 w=4 nf=1 l=1
xr_bn1 r_bn1_d r_bn1_g 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1
xr_bn2 r_bn2_d r_bn2_g 0 0 sky130_fd_pr__nfet_01v8 w=4.8 nf=1 l=1
xr_du5 r_du5_d r_du5_g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 nf=1 l=8
xr_ds5 r_ds5_d r_ds5_g r_ds5_s 0 sky130_fd_pr__nfet_01v8 w=0.42 nf=1 l=0.15
xr_bm5 r_bm5_d r_bm5_g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 nf=1 l=1
xr_bm6 r_bm6_d r_bm6_g r_bm6_s 0 sky130_fd_pr__nfet_01v8_lvt w=5 nf=1 l=0.5
xr_bp2 r_bp2_d r_bp2_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=1 l=1
xr_bp3 r_bp3_d r_bp3_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=1 l=1
xr_bp4 r_bp4_d r_bp4_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=1 l=1
xr_bp5 r_bp5_d r_bp5_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 nf=1 l=1

vr_s1tb_d r_s1tb_d 0 0
vr_s1tb_g r_s1tb_g 0 0
vr_s1tc_d r_s1tc_d 0 0
vr_s1tc_g r_s1tc_g 0 0
vr_s1p_d r_s1p_d 0 0
vr_s1p_g r_s1p_g 0 0
vr_s1p_s r_s1p_s 0 0
vr_s2tb_d r_s2tb_d 0 0
vr_s2tb_g r_s2tb_g 0 0
vr_s2tc_d r_s2tc_d 0 0
vr_s2tc_g r_s2tc_g 0 0
vr_s2p_d r_s2p_d 0 0
vr_s2p_g r_s2p_g 0 0
vr_s2p_s r_s2p_s 0 0
vr_c1t_d r_c1t_d 0 0
vr_c1t_g r_c1t_g 0 0
vr_c1a_d r_c1a_d 0 0
vr_c1a_g r_c1a_g 0 0
vr_c1a_s r_c1a_s 0 0
vr_c1b_d r_c1b_d 0 0
vr_c1b_g r_c1b_g 0 0
vr_c1b_s r_c1b_s 0 0
vr_c1o_d r_c1o_d 0 0
vr_c1o_g r_c1o_g 0 0
vr_c1m_d r_c1m_d 0 0
vr_c1m_g r_c1m_g 0 0
vr_c1n_d r_c1n_d 0 0
vr_c1n_g r_c1n_g 0 0
vr_c2t_d r_c2t_d 0 0
vr_c2t_g r_c2t_g 0 0
vr_c2a_d r_c2a_d 0 0
vr_c2a_g r_c2a_g 0 0
vr_c2a_s r_c2a_s 0 0
vr_c2b_d r_c2b_d 0 0
vr_c2b_g r_c2b_g 0 0
vr_c2b_s r_c2b_s 0 0
vr_c2o_d r_c2o_d 0 0
vr_c2o_g r_c2o_g 0 0
vr_c2m_d r_c2m_d 0 0
vr_c2m_g r_c2m_g 0 0
vr_c2n_d r_c2n_d 0 0
vr_c2n_g r_c2n_g 0 0
vr_bm2_d r_bm2_d 0 0
vr_bm2_g r_bm2_g 0 0
vr_bm2_s r_bm2_s 0 0
vr_bn1_d r_bn1_d 0 0
vr_bn1_g r_bn1_g 0 0
vr_bn2_d r_bn2_d 0 0
vr_bn2_g r_bn2_g 0 0
vr_du5_d r_du5_d 0 0
vr_du5_g r_du5_g 0 0
vr_ds5_d r_ds5_d 0 0
vr_ds5_g r_ds5_g 0 0
vr_ds5_s r_ds5_s 0 0
vr_bm5_d r_bm5_d 0 0
vr_bm5_g r_bm5_g 0 0
vr_bm6_d r_bm6_d 0 0
vr_bm6_g r_bm6_g 0 0
vr_bm6_s r_bm6_s 0 0
vr_bp2_d r_bp2_d 0 0
vr_bp2_g r_bp2_g 0 0
vr_bp3_d r_bp3_d 0 0
vr_bp3_g r_bp3_g 0 0
vr_bp4_d r_bp4_d 0 0
vr_bp4_g r_bp4_g 0 0
vr_bp5_d r_bp5_d 0 0
vr_bp5_g r_bp5_g 0 0

* A CMFB amplifier that runs out of output range loses its gain, and the sensed
* common mode then drifts off its reference by tenths of a volt.
.control
set num_threads=1
op
let cm1_error_mv = abs(v(xdut.xlane.xcore.cm1) - v(xdut.xlane.vref1))*1e3
let cm2_error_mv = abs(v(xdut.xlane.xcore.cm2) - v(xdut.xlane.vref2))*1e3
let cmc1_v = v(xdut.cmc1)
let cmc2_v = v(xdut.cmc2)
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"
echo "cmc1_v = $&cmc1_v"
echo "cmc2_v = $&cmc2_v"

* REPLICA BIAS
let nbias = v(xdut.xlane.nbias)
let s1tail = v(xdut.xlane.xcore.s1tail)
let s2tail = v(xdut.xlane.xcore.s2tail)
alter vr_s1tb_d dc = $&s1tail
alter vr_s1tb_g dc = $&nbias
alter vr_s1tc_d dc = $&s1tail
alter vr_s1tc_g dc = $&cmc1_v
let node = v(xdut.xlane.xcore.midn)
alter vr_s1p_d dc = $&node
let node = v(inp)
alter vr_s1p_g dc = $&node
let node = v(xdut.xlane.xcore.s1sp)
alter vr_s1p_s dc = $&node
alter vr_s2tb_d dc = $&s2tail
alter vr_s2tb_g dc = $&nbias
alter vr_s2tc_d dc = $&s2tail
alter vr_s2tc_g dc = $&cmc2_v
let node = v(outn)
alter vr_s2p_d dc = $&node
let node = v(xdut.xlane.xcore.midp)
alter vr_s2p_g dc = $&node
alter vr_s2p_s dc = $&s2tail

let tail = v(xdut.xlane.xcore.c1tail)
let da = v(xdut.xlane.xcore.c1da)
let db = v(xdut.xlane.xcore.c1db)
let dm = v(xdut.xlane.xcore.c1dm)
let node = v(xdut.xlane.xcore.cm1)
alter vr_c1t_d dc = $&tail
alter vr_c1t_g dc = $&nbias
alter vr_c1a_d dc = $&da
alter vr_c1a_g dc = $&node
alter vr_c1a_s dc = $&tail
let node = v(xdut.xlane.vref1)
alter vr_c1b_d dc = $&db
alter vr_c1b_g dc = $&node
alter vr_c1b_s dc = $&tail
alter vr_c1o_d dc = $&cmc1_v
alter vr_c1o_g dc = $&da
alter vr_c1m_d dc = $&dm
alter vr_c1m_g dc = $&db
alter vr_c1n_d dc = $&cmc1_v
alter vr_c1n_g dc = $&dm

let tail = v(xdut.xlane.xcore.c2tail)
let da = v(xdut.xlane.xcore.c2da)
let db = v(xdut.xlane.xcore.c2db)
let dm = v(xdut.xlane.xcore.c2dm)
let node = v(xdut.xlane.xcore.cm2)
alter vr_c2t_d dc = $&tail
alter vr_c2t_g dc = $&nbias
alter vr_c2a_d dc = $&da
alter vr_c2a_g dc = $&node
alter vr_c2a_s dc = $&tail
let node = v(xdut.xlane.vref2)
alter vr_c2b_d dc = $&db
alter vr_c2b_g dc = $&node
alter vr_c2b_s dc = $&tail
alter vr_c2o_d dc = $&cmc2_v
alter vr_c2o_g dc = $&da
alter vr_c2m_d dc = $&dm
alter vr_c2m_g dc = $&db
alter vr_c2n_d dc = $&cmc2_v
alter vr_c2n_g dc = $&dm

let pg = v(xdut.xlane.xbias.pg)
let ng = v(xdut.xlane.xbias.ng)
let sb = v(xdut.xlane.xbias.sb)
let y = v(xdut.xlane.xbias.y)
let pr = v(xdut.xlane.xbias.pr)
let vx = v(xdut.vx)
let ndac = v(xdut.xlane.ndac)
let vref1 = v(xdut.xlane.vref1)
let vref2 = v(xdut.xlane.vref2)
let sink5 = v(xdut.xlane.xdac.sink5)
let sel5 = v(xdut.xlane.xdac.sel5)
let inp_v = v(inp)
alter vr_bm2_d dc = $&pg
alter vr_bm2_g dc = $&ng
alter vr_bm2_s dc = $&sb
alter vr_bn1_d dc = $&vref1
alter vr_bn1_g dc = $&nbias
alter vr_bn2_d dc = $&vref2
alter vr_bn2_g dc = $&nbias
alter vr_du5_d dc = $&sink5
alter vr_du5_g dc = $&ndac
alter vr_ds5_d dc = $&inp_v
alter vr_ds5_g dc = $&sel5
alter vr_ds5_s dc = $&sink5
alter vr_bm5_d dc = $&y
alter vr_bm5_g dc = $&vx
alter vr_bm6_d dc = $&pr
alter vr_bm6_g dc = $&y
alter vr_bm6_s dc = $&vx
alter vr_bp2_d dc = $&ng
alter vr_bp2_g dc = $&pg
alter vr_bp3_d dc = $&nbias
alter vr_bp3_g dc = $&pr
alter vr_bp4_d dc = $&ndac
alter vr_bp4_g dc = $&pr
alter vr_bp5_d dc = $&y
alter vr_bp5_g dc = $&pg
op

* SATURATION MARGINS
* One line a device for the post script. Diode-connected devices are left out.
foreach dev xr_s1tb xr_s1tc xr_s2tb xr_s2tc xr_c1t xr_c1n xr_c2t xr_c2n
  let vds = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "headroom $dev $&vds $&vdsat"
end
foreach dev xr_s1p xr_s2p xr_c1a xr_c1b xr_c2a xr_c2b
  let vds = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "headroom $dev $&vds $&vdsat"
end
foreach dev xr_c1o xr_c1m xr_c2o xr_c2m
  let vds = @m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "headroom $dev $&vds $&vdsat"
end
foreach dev xr_bm2 xr_bn1 xr_bn2 xr_du5 xr_ds5
  let vds = @m.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "headroom $dev $&vds $&vdsat"
end
foreach dev xr_bm5 xr_bm6
  let vds = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  echo "headroom $dev $&vds $&vdsat"
end
foreach dev xr_bp2 xr_bp3 xr_bp4 xr_bp5
  let vds = @m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo "headroom $dev $&vds $&vdsat"
end
.endc
.end
