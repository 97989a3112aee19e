* jarnic_ctrl unit bench: static decode of PD and TSEL, supply current per state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/jarnic_ctrl.spice
.options num_threads=1
.param vsup=1.8
.temp 27

vdd vdd 0 {vsup}

* pin drive, 40 ns a state, the last one with both TSEL pins at mid-rail
vpd pd_src 0 pwl(0 0 159n 0 160n {vsup})
vtsel1 tsel1_src 0 pwl(0 0 79n 0 80n {vsup} 159n {vsup} 160n 0 239n 0 240n {vsup} 319n {vsup} 320n 0.9)
vtsel0 tsel0_src 0 pwl(0 0 39n 0 40n {vsup} 79n {vsup} 80n 0 119n 0 120n {vsup} 159n {vsup} 160n 0
+ 199n 0 200n {vsup} 239n {vsup} 240n 0 279n 0 280n {vsup} 319n {vsup} 320n 0.9)
rpd pd_src pd 1k
rtsel1 tsel1_src tsel1 1k
rtsel0 tsel0_src tsel0 1k

xdut vdd 0 pd tsel1 tsel0 en enb det_en det_enb s_det s_detb s_dum s_dumb s_vrep s_vrepb jarnic_ctrl

* gate loads
cen en 0 50f
cenb enb 0 50f
cdet_en det_en 0 50f
cdet_enb det_enb 0 50f
cs_det s_det 0 50f
cs_detb s_detb 0 50f
cs_dum s_dum 0 50f
cs_dumb s_dumb 0 50f
cs_vrep s_vrep 0 50f
cs_vrepb s_vrepb 0 50f

.control
set num_threads=1
tran 10p 360n 0 50p

* expected levels, one row of ten outputs a state:
* en enb det_en det_enb s_det s_detb s_dum s_dumb s_vrep s_vrepb
compose expected values 1 0 0 1 0 1 0 1 0 1
+ 1 0 1 0 1 0 0 1 0 1
+ 1 0 1 0 0 1 1 0 0 1
+ 1 0 0 1 0 1 0 1 1 0
+ 0 1 0 1 0 1 0 1 0 1
+ 0 1 0 1 0 1 0 1 0 1
+ 0 1 0 1 0 1 0 1 0 1
+ 0 1 0 1 0 1 0 1 0 1
+ 0 1 0 1 0 1 0 1 0 1
set states = ( run00 run01 run10 run11 pd00 pd01 pd10 pd11 pdmid )
let vsup = v(vdd)[0]
let failures = 0
let state = 0
foreach name $states
  let tsample = 40n*(state+1) - 2n
  let tstart = 40n*(state+1) - 10n
  meas tran idd avg i(vdd) from=$&tstart to=$&tsample
  let idd_ua = -idd*1e6
  echo idd_{$name}_ua = $&idd_ua
  let output = 0
  foreach node en enb det_en det_enb s_det s_detb s_dum s_dumb s_vrep s_vrepb
    * a failed meas keeps its old value, so start each one from mid-rail
    let level = vsup/2
    meas tran level find v($node) at=$&tsample
    let want = expected[10*state + output]
    if want > 0.5
      if level < 0.9*vsup
        let failures = failures + 1
        echo miss: state $name $node at $&level V
      end
    else
      if level > 0.1*vsup
        let failures = failures + 1
        echo miss: state $name $node at $&level V
      end
    end
    let output = output + 1
  end
  let state = state + 1
end
echo failures = $&failures
.endc
.end
