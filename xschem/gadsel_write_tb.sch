v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_write_tb.sch  Timed write testbench of the leaf
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Hold levels of lib/modes.tcl until the bench sets the PWL of vwl, vwwl and vwbl for a write.} -100 -260 0 0 0.3 0.3 {}
T {vwwl stands for the WWL driver on the VDDH rail, so its high level is vddh.} -100 -230 0 0 0.3 0.3 {}
C {gadsel_bit8t_hold.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} -80 20 0 0 {name=l4 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} -80 40 0 0 {name=l5 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l7 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 80 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 20 0 1 {name=l9 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 80 40 0 1 {name=l10 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 80 60 0 1 {name=l11 sig_type=std_logic lab=qb}
C {devices/vsource.sym} 300 -100 0 0 {name=vvdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 -100 0 0 {name=vwl value="tcleval(pwl(0 [gadsel::level hold WL] 1 [gadsel::level hold WL]))" savecurrent=false}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l14 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 -100 0 0 {name=vrbl value="tcleval(dc [gadsel::level [list hold write0 write1] RBL])" savecurrent=false}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l16 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l17 sig_type=std_logic lab=0}
C {devices/vsource.sym} 300 40 0 0 {name=vwwl value="tcleval(pwl(0 [gadsel::level hold WWL] 1 [gadsel::level hold WWL]))" savecurrent=false}
C {devices/lab_pin.sym} 300 10 0 0 {name=l18 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 300 70 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 40 0 0 {name=vrwl value="tcleval(dc [gadsel::level [list hold write0 write1] RWL])" savecurrent=false}
C {devices/lab_pin.sym} 400 10 0 0 {name=l20 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 400 70 0 0 {name=l21 sig_type=std_logic lab=0}
C {devices/vsource.sym} 500 40 0 0 {name=vwbl value="tcleval(pwl(0 [gadsel::level hold WBL] 1 [gadsel::level hold WBL]))" savecurrent=false}
C {devices/lab_pin.sym} 500 10 0 0 {name=l22 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 500 70 0 0 {name=l23 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -100 240 0 0 {name=LEVELS only_toplevel=false value="tcleval(* Line levels of lib/modes.tcl, 1 for VDD or VDDH
.csparam [gadsel::levels [list WL WWL WBL] [list hold write0 write1]]
)"}
C {devices/code_shown.sym} -100 320 0 0 {name=CACE only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}

* Leaf with Q and QB brought out, through 0 V sources on its inner nets
.subckt gadsel_bit8t_hold WL WWL RWL WBL RBL VDD VSS VPB VNB Q QB
x0 WL WWL RWL WBL RBL VDD VSS VPB VNB gadsel_bit8t
vq Q x0.q 0
vqb QB x0.qb 0
.ends gadsel_bit8t_hold

* Solver settings of gadsel::bench::solver in lib/bench.tcl
.option abstol=1e-15 gmin=1e-16

* Integration method of write::method in benches/write.tcl
.option method=gear

* The search of write::margin, one transient a step. Each step leaves its
* transient in write<bit>_<offset>.txt and its levels and decision in
* write<bit>_<offset>.levels, and figures.tcl judges it again.
.control
set numdgt=15

* Timing of write::timing at 0.7 V, write::points and write::side
* figures.tcl and tests/cace.test hold these to benches/write.tcl.
let pulse  = 100e-6
let settle = 10e-6
let edge   = 0.5e-9
let gap    = 2e-9
let preset = 100e-6
let points = 100
let side   = 0.1

let supply   = CACE\{vdd\}
let wwl_high = CACE\{vddh\}
let step     = settle / points
let wl_idle  = wl_hold * supply
let wwl_idle = wwl_hold * wwl_high
let wbl_idle = wbl_hold * supply
let full     = floor(supply * 1000 + 0.5)
let half     = -floor(full / 2)
let high     = (0.5 + side) * supply
let low      = (0.5 - side) * supply

* Every vector of the search is made here, before the first transient,
* because one made while a transient's plot is current goes with it at
* destroy all. No name is that of a node, whose vector would hide it.
let wl_points  = 0 * vector(20)
let wwl_points = 0 * vector(20)
let wbl_points = 0 * vector(20)
let moments    = 0 * vector(3)
let which      = 0
let wl_active  = 0
let wwl_active = 0
let q_levels   = 0 * vector(3)
let qb_levels  = 0 * vector(3)
let bit        = 0
let stage      = 0
let offset     = 0
let good       = 0
let bad        = 0
let level      = 0
let rail       = 0
let value      = 0
let width      = 0
let start      = 0
let index      = 0
let at         = 0
let wl_fall    = 0
let wbl_set    = 0
let wwl_rise   = 0
let wwl_fall   = 0
let wl_rise    = 0
let wbl_hold   = 0
let finish     = 0
let count      = 0
let after      = 0
let before     = 0
let fraction   = 0
let confirmed  = 0
let landed     = 0
let written    = 0
let stopped    = 0
let steps      = 0
let q_before   = 0
let qb_before  = 0
let q_settled  = 0
let qb_settled = 0
let q_held     = 0
let qb_held    = 0

* Stage 0 tries the full supply, 1 the rail and 2 half a supply past the
* rail, 3 bisects, 4 is done and 5 stops where write::margin or
* write::judge ends the run.
foreach written_bit 0 1
  let bit = $written_bit
  let stage = 0
  if stopped eq 1
    let stage = 5
  end
  let offset = full
  while stage lt 4

    * Lines of write::plan and write::level. The edges follow the write
    * order of lib/modes.tcl, and figures.tcl holds them to write::plan.
    if bit eq 1
      let rail = wbl_write0 * supply
      let level = wbl_write1 * supply + (1 - 2 * wbl_write1) * offset / 1000
    else
      let rail = wbl_write1 * supply
      let level = wbl_write0 * supply + (1 - 2 * wbl_write0) * offset / 1000
    end
    let wl_points[1]  = wl_idle
    let wwl_points[1] = wwl_idle
    let wbl_points[1] = wbl_idle
    let start = gap
    let index = 0
    while index lt 2
      if index eq 0
        let value = rail
        let width = preset
        let which = 1 - bit
      else
        let value = level
        let width = pulse
        let which = bit
      end
      let wl_active  = (wl_write1 * which + wl_write0 * (1 - which)) * supply
      let wwl_active = (wwl_write1 * which + wwl_write0 * (1 - which)) * wwl_high
      let wl_fall  = start
      let wbl_set  = wl_fall + edge + gap
      let wwl_rise = wbl_set + edge + gap
      let wwl_fall = wwl_rise + edge + width
      let wl_rise  = wwl_fall + edge + gap
      let wbl_hold = wl_rise + edge + gap
      let at = 2 + 8 * index
      let wl_points[$&at]      = wl_fall
      let wl_points[$&at + 1]  = wl_idle
      let wl_points[$&at + 2]  = wl_fall + edge
      let wl_points[$&at + 3]  = wl_active
      let wl_points[$&at + 4]  = wl_rise
      let wl_points[$&at + 5]  = wl_active
      let wl_points[$&at + 6]  = wl_rise + edge
      let wl_points[$&at + 7]  = wl_idle
      let wwl_points[$&at]     = wwl_rise
      let wwl_points[$&at + 1] = wwl_idle
      let wwl_points[$&at + 2] = wwl_rise + edge
      let wwl_points[$&at + 3] = wwl_active
      let wwl_points[$&at + 4] = wwl_fall
      let wwl_points[$&at + 5] = wwl_active
      let wwl_points[$&at + 6] = wwl_fall + edge
      let wwl_points[$&at + 7] = wwl_idle
      let wbl_points[$&at]     = wbl_set
      let wbl_points[$&at + 1] = wbl_idle
      let wbl_points[$&at + 2] = wbl_set + edge
      let wbl_points[$&at + 3] = value
      let wbl_points[$&at + 4] = wbl_hold
      let wbl_points[$&at + 5] = value
      let wbl_points[$&at + 6] = wbl_hold + edge
      let wbl_points[$&at + 7] = wbl_idle
      let start = wl_rise + edge + settle
      let moments[$&index] = start
      let index = index + 1
    end
    let moments[2] = moments[1] + settle
    let wl_points[18]  = moments[2] + edge
    let wl_points[19]  = wl_idle
    let wwl_points[19] = wwl_idle
    let wbl_points[19] = wbl_idle
    let wwl_points[18] = moments[2] + edge
    let wbl_points[18] = moments[2] + edge

    * Transient a step past the last point, as in write::attempt
    alter @vwl[pwl] = wl_points
    alter @vwwl[pwl] = wwl_points
    alter @vwbl[pwl] = wbl_points
    let finish = moments[2] + edge + step
    tran $&edge $&finish 0 $&step
    let p_vdd = -v(vdd) * vvdd#branch
    let p_vddh = -v(wwl) * vwwl#branch
    let p_wbl = -v(wbl) * vwbl#branch
    wrdata CACE\{simpath\}/write\{$&bit\}_\{$&offset\}.txt v(x1.x0.q) v(x1.x0.qb) p_vdd p_vddh p_wbl v(wl) v(wwl) v(wbl)

    * Levels at the judging times, interpolated as in write::at
    let count = length(time)
    let index = 0
    while index lt 3
      let after = count - floor(mean(time ge moments[index]) * count + 0.5)
      let before = after - 1
      if after eq 0
        let before = 0
      end
      let fraction = 0
      if time[after] gt time[before]
        let fraction = (moments[index] - time[before]) / (time[after] - time[before])
      end
      let q_levels[$&index] = v(x1.x0.q)[before] + (v(x1.x0.q)[after] - v(x1.x0.q)[before]) * fraction
      let qb_levels[$&index] = v(x1.x0.qb)[before] + (v(x1.x0.qb)[after] - v(x1.x0.qb)[before]) * fraction
      let index = index + 1
    end
    destroy all

    * write::stored and write::judge
    let q_before   = q_levels[0]
    let qb_before  = qb_levels[0]
    let q_settled  = q_levels[1]
    let qb_settled = qb_levels[1]
    let q_held     = q_levels[2]
    let qb_held    = qb_levels[2]
    if bit eq 1
      let confirmed = (q_before le low) and (qb_before ge high)
      let landed = (q_settled ge high) and (qb_settled le low) and (q_held ge high) and (qb_held le low)
    else
      let confirmed = (q_before ge high) and (qb_before le low)
      let landed = (q_settled le low) and (qb_settled ge high) and (q_held le low) and (qb_held ge high)
    end
    let written = landed and (abs(q_held - qb_held) ge abs(q_settled - qb_settled) - 0.01 * supply)
    print bit offset level q_before qb_before q_settled qb_settled q_held qb_held confirmed written > CACE\{simpath\}/write\{$&bit\}_\{$&offset\}.levels
    let steps = steps + 1

    * Next step of write::margin
    if confirmed eq 0
      let stopped = 1
      let stage = 5
    end
    if stage eq 3
      if written eq 1
        let good = offset
      else
        let bad = offset
      end
    end
    if stage eq 2
      if written eq 1
        let good = half
        let bad = 0
        let stage = 3
      else
        let good = half
        let stage = 4
      end
    end
    if stage eq 1
      if written eq 1
        let good = 0
        let bad = full
        let stage = 3
      else
        let offset = half
        let stage = 2
      end
    end
    if stage eq 0
      if written eq 1
        let stopped = 1
        let stage = 5
      else
        let offset = 0
        let stage = 1
      end
    end
    if stage eq 3
      if bad - good gt 1
        let offset = floor((good + bad) / 2)
      else
        let stage = 4
      end
    end
  end
end
echo $&steps > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
quit
.endc
"}
