* comparator_offset: input offset of the comparator at the low-pass common mode

*-------------------------------------------------------------------------------
* comparator_offset.sp    comparator input offset from a DC search
*-------------------------------------------------------------------------------

* Typical corner as written. For slow, use mos_ss, res_wcs, cap_wcs, -40 C,
* 1.08 V on both supplies and cmp_cm=0.60; for fast, mos_ff, res_bcs,
* cap_bcs, 85 C, 1.32 V and cmp_cm=0.88. signoff replaces these lines.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/xschem/comparator.spice
.include ../build/xschem/lpf.spice
.param vdd=1.2 dvdd=1.2 cmp_cm=0.73
.param input=0
.option method=gear reltol=1e-4

*-------------------------------------------------------------------------------
* Supplies, clock and enable
*-------------------------------------------------------------------------------
vavdd avdd_src 0    {vdd}
ravdd avdd_src avdd 0.1
vdvdd dvdd_src 0    {dvdd}
rdvdd dvdd_src dvdd 0.1
vclk  clk_src  0    pulse(0 {dvdd} 2n 200p 200p 9.8n 20n)
rclk  clk_src  clk  50
ven   en_src   0    {dvdd}
ren   en_src   det_en 50

*-------------------------------------------------------------------------------
* DC input behind the low-pass
*-------------------------------------------------------------------------------
* The low-pass output common mode is cmp_cm (0.73 V at tt, 0.60 at slow,
* 0.88 at fast, detector_block deck). input is the differential voltage in mV.
* The product's low-pass sits between the source and the comparator, so its
* kick sees the sections that it sees in the macro; the detector's own output
* resistance in front of the first capacitor is left out.
vdp   inp_src 0    {cmp_cm + input / 2000}
vdn   inn_src 0    {cmp_cm - input / 2000}
xlpf  inp_src inn_src inp inn 0 lpf

xdut  inp inn clk det_en out avdd 0 dvdd 0 comparator
cout  out 0 10f

.control
set num_threads=1
save v(out) v(dvdd) v(xdut.q) v(xdut.qb)

* The trial input steps out from 0 by 1, 2, 4, 8, 16 and 32 mV until the
* decision flips, then bisects down to 1/32 mV. Each trial starts from the
* operating point.
let trial = 0
let below = 0
let above = 0
let has_below = 0
let has_above = 0
let undecided = 0
let searching = 1
while const.searching
  alterparam input = $&const.trial
  reset
  tran 5p 5n 0 5p
  let last = length(time) - 1
  let supply = v(dvdd)[0]
  let level = v(out)[last]
  let decided = 1
  if abs(v(xdut.q)[last] - v(xdut.qb)[last]) lt 0.5 * supply
    let decided = 0
  end

  if decided
    if level lt 0.5 * supply
      let const.below = const.trial
      let const.has_below = 1
    else
      let const.above = const.trial
      let const.has_above = 1
    end

    if const.has_below * const.has_above
      if abs(const.above - const.below) le 1 / 32
        let const.searching = 0
      else
        let const.trial = (const.below + const.above) / 2
      end
    else
      if abs(const.trial) ge 32
        let const.searching = 0
      else
        if const.trial eq 0
          let const.trial = const.has_below - const.has_above
        else
          let const.trial = 2 * const.trial
        end
      end
    end
  else
    * Undecided 2.8 ns after the strobe. Inside a bracket this is the
    * metastable point; outside it the comparator has failed.
    if const.has_below * const.has_above
      let const.below = const.trial
      let const.above = const.trial
    else
      let const.undecided = const.undecided + 1
    end
    let const.searching = 0
  end
end

if const.has_below * const.has_above
  if const.undecided eq 0
    let offset = (const.below + const.above) / 2
    echo "cmp_offset_mv = $&offset"
  end
end
.endc

.end
