Polagil core alone: unit bias currents, DC balance of B and L, L-to-B transconductance and B conductance
.include spice/polagil_core.sp
.include benches/block_fixture.sp
.param acode=0

.include benches/core_ports.sp

xdut b l rfout vcm1 vcmh vgl ib_i1 ib_s0 ib_s1 ib_s2 ib_s3 ib_q0 ib_q1 ib_q2 ib_q3
+ en0 en1 en2 vdd 0 polagil_core

* B and L hold sources, open (1e12 ohm) for the closed-loop operating point, then set to its
* levels and closed (1 mohm) for the admittances, so that every device keeps its DC current.
vbhold b_hold 0 dc 0 ac 0
rbhold b b_hold 1e12
vlhold l_hold 0 dc 0 ac 0
rlhold l l_hold 1e12

* VCMH hold, closed for a second L-to-B run: at 1 MHz the rail's decoupling is no AC ground, and
* the X currents of 16 units degenerate them through the rail's follower.
vhhold h_hold 0 dc 0
rhhold vcmh h_hold 1e12

.options reltol=1e-4 method=gear
.csparam setting={acode}

.control
set setting = "$&setting"

* setting first, then setting 0 on the same sample
foreach pass 1 0
  if $pass eq 0
    alterparam acode=0
    reset
  end
  op
* A failed operating point leaves NaN, which compares false.
  let settled = abs(v(b)) lt 100
  if settled eq 0
    echo "core_dc: no operating point at setting $setting, pass $pass"
    quit 1
  end
  let b_v = v(b)
  let l_v = v(l)
  let h_v = v(vcmh)
  if $pass eq 1
    print b_v l_v
    let int2_ua = 1e6*@q.xdut.xi2.xq3.qnpn13g2[ic]
    print int2_ua
    let fb_1_1_ua = 1e6*@q.xdut.xfb.xu1_1.xq3.qnpn13g2[ic]
    let fb_1_2_ua = 1e6*@q.xdut.xfb.xu1_2.xq3.qnpn13g2[ic]
    let fb_1_3_ua = 1e6*@q.xdut.xfb.xu1_3.xq3.qnpn13g2[ic]
    let fb_2_1_ua = 1e6*@q.xdut.xfb.xu2_1.xq3.qnpn13g2[ic]
    let fb_2_2_ua = 1e6*@q.xdut.xfb.xu2_2.xq3.qnpn13g2[ic]
    let fb_2_3_ua = 1e6*@q.xdut.xfb.xu2_3.xq3.qnpn13g2[ic]
    let fb_2_4_ua = 1e6*@q.xdut.xfb.xu2_4.xq3.qnpn13g2[ic]
    let fb_2_5_ua = 1e6*@q.xdut.xfb.xu2_5.xq3.qnpn13g2[ic]
    let fb_3_1_ua = 1e6*@q.xdut.xfb.xu3_1.xq3.qnpn13g2[ic]
    let fb_3_2_ua = 1e6*@q.xdut.xfb.xu3_2.xq3.qnpn13g2[ic]
    let fb_3_3_ua = 1e6*@q.xdut.xfb.xu3_3.xq3.qnpn13g2[ic]
    let fb_3_4_ua = 1e6*@q.xdut.xfb.xu3_4.xq3.qnpn13g2[ic]
    let fb_3_5_ua = 1e6*@q.xdut.xfb.xu3_5.xq3.qnpn13g2[ic]
    let fb_3_6_ua = 1e6*@q.xdut.xfb.xu3_6.xq3.qnpn13g2[ic]
    let fb_3_7_ua = 1e6*@q.xdut.xfb.xu3_7.xq3.qnpn13g2[ic]
    print fb_1_1_ua fb_1_2_ua fb_1_3_ua fb_2_1_ua fb_2_2_ua fb_2_3_ua fb_2_4_ua fb_2_5_ua fb_3_1_ua fb_3_2_ua fb_3_3_ua fb_3_4_ua fb_3_5_ua fb_3_6_ua fb_3_7_ua

*   net DC current into B from each block; conv_in's is the port model's source
    let int2_net_b_ua = 1e6*(@n.xdut.xmb0.nsg13_hv_pmos[ids] - @q.xdut.xi2.xq3.qnpn13g2[ic])
    let fb_net_b_ua = 0
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb1_1.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu1_1.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb1_2.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu1_2.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb1_3.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu1_3.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb2_1.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu2_1.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb2_2.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu2_2.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb2_3.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu2_3.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb2_4.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu2_4.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb2_5.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu2_5.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb3_1.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu3_1.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb3_2.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu3_2.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb3_3.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu3_3.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb3_4.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu3_4.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb3_5.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu3_5.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb3_6.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu3_6.xq3.qnpn13g2[ic])
    let fb_net_b_ua = fb_net_b_ua + 1e6*(@n.xdut.xfb.xmb3_7.nsg13_hv_pmos[ids] - @q.xdut.xfb.xu3_7.xq3.qnpn13g2[ic])
    let in_net_b_ua = 1e6*@idrive[dc]
    let q_int1_net_b_ua = -(int2_net_b_ua + fb_net_b_ua + in_net_b_ua)
    let l_clamp_ua = 1e6*(@q.xdut.xqcl.qnpn13g2[ic] + @q.xdut.xqcl.qnpn13g2[ib])
    print int2_net_b_ua fb_net_b_ua in_net_b_ua q_int1_net_b_ua l_clamp_ua
  end

  alter vbhold dc = b_v
  alter vlhold dc = l_v
  alter vhhold dc = h_v
  alter rbhold = 1m
  alter rlhold = 1m

* L to B at 1 MHz: the current into the B hold per volt on L
  alter @vlhold[acmag] = 1
  ac lin 1 1meg 1meg
  let lb = 1e3*mag(i(vbhold))
  set lb$pass = "$&lb"

  alter rhhold = 1m
  ac lin 1 1meg 1meg
  let lbh = 1e3*mag(i(vbhold))
  set lbh$pass = "$&lbh"
  alter rhhold = 1e12
  alter @vlhold[acmag] = 0

* B conductance at the setting's nominal f0 with L held
  let f0 = (1 + $setting*$pass)*200e6
  alter @vbhold[acmag] = 1
  ac lin 1 $&f0 $&f0
  let gb = -1e3*real(i(vbhold))
  set gb$pass = "$&gb"
  alter @vbhold[acmag] = 0
end

let lb_ms = $lb1
let lb_ratio = $lb1/$lb0
let lb_law_error_pct = 100*(lb_ratio/(1 + $setting)^2 - 1)
let lb_held_ms = $lbh1
let lb_held_ratio = $lbh1/$lbh0
let lb_held_law_error_pct = 100*(lb_held_ratio/(1 + $setting)^2 - 1)
print lb_held_ms lb_held_ratio lb_held_law_error_pct
let gb_ms = $gb1
let gb_ratio = $gb1/$gb0
let gb_law_error_pct = 100*(gb_ratio/(1 + $setting) - 1)
print lb_ms lb_ratio lb_law_error_pct gb_ms gb_ratio gb_law_error_pct
.endc

.end
