* dll start-up and lock: supply ramp, replica on its own buses, loop and bias
.include dll_loop.sp

* bias current, ramped with the supply
* the capacitor across the source couples the supply ramp into ibias and speeds the park
ibias vdd ibias dc 20u pwl(0 0 1n 20u)
ribias vdd ibias 5meg
cibias vdd ibias 0.5p

ben en_src 0 v = min(v(set), {vdd})
xpump up dn vctrl vbn_cp vdd_pump 0 charge_pump

.control
save v(vdd) v(ref) v(fb) v(vctrl) v(release) v(en) v(node16) v(vbn_r) v(vbp_r) v(vbn_s) v(vbp_s) v(vbn_f) v(vbp_f) i(vdd_bias) i(vdd_pump) i(vdd_logic) i(vdd_replica)
tran 5p 200n uic
set wr_singlescale
set wr_vecnames
wrdata dll_wave.txt v(ref) v(fb) v(vctrl) v(release) v(en) v(node16)

* park level before the release
let vpark_level = -1
meas tran vpark_level find v(vctrl) at=20.5n
if vpark_level > 0
  echo "vctrl_park_v = $&vpark_level"
else
  echo "error: park level not measured"
end

* supply averages over the last 20 cycles
* each starts positive, which a supply that delivers power never reads
let bias_a = 1
let pump_a = 1
let logic_a = 1
let replica_a = 1
let supply = -1
let vctrl_end = -1
meas tran supply find v(vdd) at=199n
meas tran vctrl_end avg v(vctrl) from=180n to=200n
meas tran bias_a avg i(vdd_bias) from=180n to=200n
meas tran pump_a avg i(vdd_pump) from=180n to=200n
meas tran logic_a avg i(vdd_logic) from=180n to=200n
meas tran replica_a avg i(vdd_replica) from=180n to=200n
if bias_a < 0 & pump_a < 0 & logic_a < 0 & replica_a < 0 & supply > 0
  let bias_uw = -bias_a*supply*1e6
  let pump_uw = -pump_a*supply*1e6
  let logic_uw = -logic_a*supply*1e6
  let replica_uw = -replica_a*supply*1e6
  let dll_mw = (bias_uw + pump_uw + logic_uw + replica_uw)/1000
  echo "bias_uw = $&bias_uw"
  echo "pump_uw = $&pump_uw"
  echo "control_uw = $&logic_uw"
  echo "replica_uw = $&replica_uw"
  echo "dll_power_mw = $&dll_mw"
else
  echo "error: supply averages not measured"
end

* lag from vctrl to every bus
* vctrl is held at its mean over the last 20 cycles with the clock stopped, and the lag is
* the group delay of each bus at low frequency, the sum of the time constants on its path
if vctrl_end > 0
  alter vprobe dc = vctrl_end
  alter rprobe = 1
  op
  ac lin 3 1meg 21meg
  foreach bus vbn_r vbp_r vbn_s vbp_s vbn_f vbp_f
    let phase = cph(v($bus)/v(vctrl))
    let lag = -(phase[2] - phase[0])/(2*pi*20e6)*1e9
    let gain = vecmax(mag(v($bus)/v(vctrl)))
    echo "lag_{$bus}_ns = $&lag"
    echo "gain_{$bus} = $&gain"
  end
else
  echo "error: lock level of vctrl not measured"
end
.endc

.end
