hoist-quartz bridge leg and sense bank

.include ../../build/netlist/hq_bridge_leg.spice
.include ../../build/netlist/hq_sense_bank.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param vddb={vdd}
.param period=31.3n
.param start=5n
.param half={period/2}
.param edge=50p
.param code=16
.param rbuf=1e12
.param iinj_p=0
.param iinj_n=0
.param overlap=0.7n
.param vb1={vddb/4} vb2={vddb/2} vb3={3*vddb/4}

* control states for the operating points, 1 = asserted at the leg input
.param pds_p=1 pdf_p=0 pu_p=0 pds_n=0 pdf_n=0 pu_n=1

* supplies
vvdd vdd 0 {vdd}
vvddb vddb 0 {vddb}

* legs and sense bank
xleg_p vddb vddb vddb 0 xp vsn b1 b2 b3 pu_p pdf_p pds_p c1_p c2_p c3_p d1_p d2_p d3_p hq_bridge_leg
xleg_n vddb vddb vddb 0 xn vsn b1 b2 b3 pu_n pdf_n pds_n c1_n c2_n c3_n d1_n d2_n d3_n hq_bridge_leg
xbank vddb 0 vsn s0 s1 s2 s3 s4 s5 s6 hq_sense_bank
cpreamp vsn 0 20f

* buffers, tied to their nominal levels only for the operating points
xcb1 b1 0 cap_cmim w=302.5e-6 l=302.5e-6
xcb2 b2 0 cap_cmim w=302.5e-6 l=302.5e-6
xcb3 b3 0 cap_cmim w=302.5e-6 l=302.5e-6
rb1 b1 bref1 {rbuf}
rb2 b2 bref2 {rbuf}
rb3 b3 bref3 {rbuf}
vb1 bref1 0 {vb1}
vb2 bref2 0 {vb2}
vb3 bref3 0 {vb3}
.ic v(b1)={vddb/4} v(b2)={vddb/2} v(b3)={3*vddb/4}

* crystal and board
rm xp motional_1 50
lm motional_1 motional_2 6.2m
cm motional_2 xn 4f
c0 xp xn 1.5p
cpad_p xp 0 2p
cpad_n xn 0 2p

* measurement currents
iinj_p 0 xp {iinj_p}
iinj_n 0 xn {iinj_n}

* phase generator, xp rises at start and xn half a period later
* each source is the complement of its leg input, 80 ps or more between switches of one pin
vc1_p c1_p_drive 0 DC {vdd} PULSE({vdd} 0 {start-25p} {edge} {edge} {0.62n-edge} {period})
vc2_p c2_p_drive 0 DC {vdd} PULSE({vdd} 0 {start+0.7n-25p} {edge} {edge} {0.62n-edge} {period})
vc3_p c3_p_drive 0 DC {vdd} PULSE({vdd} 0 {start+1.4n-25p} {edge} {edge} {0.62n-edge} {period})
vpu_p pu_p_drive 0 DC {vdd*(1-pu_p)} PULSE({vdd} 0 {start+2.1n-25p} {edge} {edge} {half-2.2n-edge} {period})
vd3_p d3_p_drive 0 DC {vdd} PULSE({vdd} 0 {start+half-25p} {edge} {edge} {0.62n-edge} {period})
vd2_p d2_p_drive 0 DC {vdd} PULSE({vdd} 0 {start+half+0.7n-25p} {edge} {edge} {0.62n-edge} {period})
vd1_p d1_p_drive 0 DC {vdd} PULSE({vdd} 0 {start+half+1.4n-25p} {edge} {edge} {0.62n-edge} {period})
vpdf_p pdf_p_drive 0 DC {vdd*(1-pdf_p)} PULSE({vdd} 0 {start+half+2.1n-25p} {edge} {edge} {0.7n+overlap-edge} {period})
vpds_p pds_p_drive 0 DC {vdd*(1-pds_p)} PULSE(0 {vdd} {start-0.1n-25p} {edge} {edge} {half+2.9n-edge} {period})

vc1_n c1_n_drive 0 DC {vdd} PULSE({vdd} 0 {start+half-25p} {edge} {edge} {0.62n-edge} {period})
vc2_n c2_n_drive 0 DC {vdd} PULSE({vdd} 0 {start+half+0.7n-25p} {edge} {edge} {0.62n-edge} {period})
vc3_n c3_n_drive 0 DC {vdd} PULSE({vdd} 0 {start+half+1.4n-25p} {edge} {edge} {0.62n-edge} {period})
vpu_n pu_n_drive 0 DC {vdd*(1-pu_n)} PULSE(0 {vdd} {start-0.1n-25p} {edge} {edge} {half+2.2n-edge} {period})
vd3_n d3_n_drive 0 DC {vdd} PULSE({vdd} 0 {start-25p} {edge} {edge} {0.62n-edge} {period})
vd2_n d2_n_drive 0 DC {vdd} PULSE({vdd} 0 {start+0.7n-25p} {edge} {edge} {0.62n-edge} {period})
vd1_n d1_n_drive 0 DC {vdd} PULSE({vdd} 0 {start+1.4n-25p} {edge} {edge} {0.62n-edge} {period})
vpdf_n pdf_n_drive 0 DC {vdd*(1-pdf_n)} PULSE({vdd} 0 {start+2.1n-25p} {edge} {edge} {0.7n+overlap-edge} {period})
vpds_n pds_n_drive 0 DC {vdd*(1-pds_n)} PULSE({vdd} 0 {start+2.8n-25p} {edge} {edge} {half-2.9n-edge} {period})

* sense code, s6 is the msb
vs0 s0_drive 0 {vdd*(1-(floor(code)-2*floor(code/2)))}
vs1 s1_drive 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vs2 s2_drive 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vs3 s3_drive 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vs4 s4_drive 0 {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vs5 s5_drive 0 {vdd*(1-(floor(code/32)-2*floor(code/64)))}
vs6 s6_drive 0 {vdd*(1-(floor(code/64)-2*floor(code/128)))}

* kit inverters in front of every input
xi_c1_p c1_p c1_p_drive vdd 0 sg13g2_inv_1
xi_c2_p c2_p c2_p_drive vdd 0 sg13g2_inv_1
xi_c3_p c3_p c3_p_drive vdd 0 sg13g2_inv_1
xi_d1_p d1_p d1_p_drive vdd 0 sg13g2_inv_1
xi_d2_p d2_p d2_p_drive vdd 0 sg13g2_inv_1
xi_d3_p d3_p d3_p_drive vdd 0 sg13g2_inv_1
xi_pu_p pu_p pu_p_drive vdd 0 sg13g2_inv_1
xi_pdf_p pdf_p pdf_p_drive vdd 0 sg13g2_inv_1
xi_pds_p pds_p pds_p_drive vdd 0 sg13g2_inv_1
xi_c1_n c1_n c1_n_drive vdd 0 sg13g2_inv_1
xi_c2_n c2_n c2_n_drive vdd 0 sg13g2_inv_1
xi_c3_n c3_n c3_n_drive vdd 0 sg13g2_inv_1
xi_d1_n d1_n d1_n_drive vdd 0 sg13g2_inv_1
xi_d2_n d2_n d2_n_drive vdd 0 sg13g2_inv_1
xi_d3_n d3_n d3_n_drive vdd 0 sg13g2_inv_1
xi_pu_n pu_n pu_n_drive vdd 0 sg13g2_inv_1
xi_pdf_n pdf_n pdf_n_drive vdd 0 sg13g2_inv_1
xi_pds_n pds_n pds_n_drive vdd 0 sg13g2_inv_1
xi_s0 s0 s0_drive vdd 0 sg13g2_inv_1
xi_s1 s1 s1_drive vdd 0 sg13g2_inv_1
xi_s2 s2 s2_drive vdd 0 sg13g2_inv_1
xi_s3 s3 s3_drive vdd 0 sg13g2_inv_1
xi_s4 s4 s4_drive vdd 0 sg13g2_inv_1
xi_s5 s5 s5_drive vdd 0 sg13g2_inv_1
xi_s6 s6 s6_drive vdd 0 sg13g2_inv_1

.control
set num_threads=1
tran 5p 68n
let half = v(vdd)[0]/2
let supply = v(vddb)[0]

* steps of the rising xp and the falling xn, 0.6 ns after each enable edge
meas tran t_c1 when v(c1_p)=$&half rise=1
meas tran t_c2 when v(c2_p)=$&half rise=1
meas tran t_c3 when v(c3_p)=$&half rise=1
meas tran t_d3 when v(d3_n)=$&half rise=1
meas tran t_d2 when v(d2_n)=$&half rise=1
meas tran t_d1 when v(d1_n)=$&half rise=1
let late = 0.6e-9
let tl = t_c1 + late
meas tran x0 find v(xp) at=$&t_c1
meas tran x1 find v(xp) at=$&tl
meas tran b find v(b1) at=$&tl
let step_c1 = (x1 - x0)/(b - x0)
let tl = t_c2 + late
meas tran x0 find v(xp) at=$&t_c2
meas tran x1 find v(xp) at=$&tl
meas tran b find v(b2) at=$&tl
let step_c2 = (x1 - x0)/(b - x0)
let tl = t_c3 + late
meas tran x0 find v(xp) at=$&t_c3
meas tran x1 find v(xp) at=$&tl
meas tran b find v(b3) at=$&tl
let step_c3 = (x1 - x0)/(b - x0)
let tl = t_d3 + late
meas tran x0 find v(xn) at=$&t_d3
meas tran x1 find v(xn) at=$&tl
meas tran b find v(b3) at=$&tl
let step_d3 = (x1 - x0)/(b - x0)
let tl = t_d2 + late
meas tran x0 find v(xn) at=$&t_d2
meas tran x1 find v(xn) at=$&tl
meas tran b find v(b2) at=$&tl
let step_d2 = (x1 - x0)/(b - x0)
let tl = t_d1 + late
meas tran x0 find v(xn) at=$&t_d1
meas tran x1 find v(xn) at=$&tl
meas tran b find v(b1) at=$&tl
let step_d1 = (x1 - x0)/(b - x0)
let step85_min = min(vecmin(step_c1), vecmin(step_c2))
let step85_min = min(step85_min, vecmin(step_c3))
let step85_min = min(step85_min, vecmin(step_d1))
let step85_min = min(step85_min, vecmin(step_d2))
let step85_min = min(step85_min, vecmin(step_d3))

* energy from vddb over the second drive cycle
let t_from = 5e-9 + 31.3e-9
let t_to = 5e-9 + 2*31.3e-9
meas tran q_vddb integ i(vvddb) from=$&t_from to=$&t_to
let energy_pj = -q_vddb*supply*1e12

echo "step_c1 = $&step_c1"
echo "step_c2 = $&step_c2"
echo "step_c3 = $&step_c3"
echo "step_d3 = $&step_d3"
echo "step_d2 = $&step_d2"
echo "step_d1 = $&step_d1"
echo "step85_min = $&step85_min"
echo "energy_pj = $&energy_pj"

* sense switch kick on xn, pdf released 60 ps after pds as the phase generator does
alterparam rbuf=1
alterparam overlap=60p
foreach n 16 4
  foreach im 100u 50u 0
    alterparam code=$n
    alterparam iinj_n=$im
    reset
    save v(vdd) v(vsn) v(pds_n) i(lm)
    tran 5p 14n 0 5p
    let im = $im
    let mid = v(vdd)[0]/2
    meas tran t_close when v(pds_n)=$&mid rise=1
    let t_late = t_close + 1n
    let t_window = t_close + 3n
    meas tran kick max v(vsn) from=$&t_close to=$&t_window
    meas tran v_late find v(vsn) at=$&t_late
    meas tran i_late find i(lm) at=$&t_late
    meas tran v_end find v(vsn) at=13.9n
    meas tran i_end find i(lm) at=13.9n
    if im > 75u
      let r_bank = v_end/(im + i_end)
      set r_bank = "$&r_bank"
    end
    let error_mv = 1e3*(v_late - $r_bank*(im + i_late))
    let kick_mv = 1e3*kick
    if im > 75u
      echo "error_1ns_100ua_mv_$n = $&error_mv"
    end
    if im > 25u & im < 75u
      echo "error_1ns_50ua_mv_$n = $&error_mv"
    end
    if im < 25u
      echo "kick_mv_$n = $&kick_mv"
      echo "kick_1ns_mv_$n = $&error_mv"
    end
  end
end
alterparam iinj_n=0
alterparam overlap=0.7n

* operating points with the buffers tied to their levels
alterparam iinj_p=100u
set worst = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64
  alterparam code=$n
  reset
  op
  let r = v(xp)/100e-6
  let error = 100*abs(r*$n/2400 - 1)
  let worst_now = max(error, $worst)
  set worst = "$&worst_now"
  if $n = 1 | $n = 2 | $n = 4 | $n = 8 | $n = 16 | $n = 32 | $n = 63 | $n = 64
    echo "r_sense_$n = $&r"
  end
  if $n = 64
    let pds = (v(xp) - v(vsn))/100e-6
    echo "r_pds = $&pds"
  end
end
echo "code_error_pct = $worst"

* leakage into the sensing pin and vsn at code 1, buffers nominal and then at vddb
alterparam code=1
alterparam iinj_p=0
reset
op
let supply_ua = -1e6*i(vvddb)
let leak = 1e9*v(xp)/2400
echo "leak_na = $&leak"
echo "idle_vddb_ua = $&supply_ua"
alterparam vb1={vddb}
alterparam vb2={vddb}
alterparam vb3={vddb}
reset
op
let leak = 1e9*v(xp)/2400
echo "leak_worst_na = $&leak"

* pull-up and fast pull-down at 1 ma
alterparam vb1={vddb/4}
alterparam vb2={vddb/2}
alterparam vb3={3*vddb/4}
alterparam pds_p=0
alterparam pdf_p=1
alterparam iinj_p=1m
alterparam iinj_n=-1m
reset
op
let pdf = v(xp)/1e-3
let pu = (v(vddb) - v(xn))/1e-3
echo "r_pdf = $&pdf"
echo "r_pu = $&pu"
.endc

.end
