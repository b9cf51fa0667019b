anktick convert_fast: start from a supply ramp, lock, then eight stops at 250 MS/s
.param ramp=2n en_time=10.95n lock_wait=85n
.param slot=4n width=2.95n
.include whole_circuit.sp

* one pulse per conversion on each input, stacked in series
vstart0 start_0 0 pulse(0 {vdd} {first + 0*slot} 50p 50p {width} 1)
vstart1 start_1 start_0 pulse(0 {vdd} {first + 1*slot} 50p 50p {width} 1)
vstart2 start_2 start_1 pulse(0 {vdd} {first + 2*slot} 50p 50p {width} 1)
vstart3 start_3 start_2 pulse(0 {vdd} {first + 3*slot} 50p 50p {width} 1)
vstart4 start_4 start_3 pulse(0 {vdd} {first + 4*slot} 50p 50p {width} 1)
vstart5 start_5 start_4 pulse(0 {vdd} {first + 5*slot} 50p 50p {width} 1)
vstart6 start_6 start_5 pulse(0 {vdd} {first + 6*slot} 50p 50p {width} 1)
vstart7 start_source start_6 pulse(0 {vdd} {first + 7*slot} 50p 50p {width} 1)

vstop0 stop_0 0 pulse(0 {vdd} {first + 0*slot + 2.5*lsb} 50p 50p {width} 1)
vstop1 stop_1 stop_0 pulse(0 {vdd} {first + 1*slot + 6.5*lsb} 50p 50p {width} 1)
vstop2 stop_2 stop_1 pulse(0 {vdd} {first + 2*slot + 10.5*lsb} 50p 50p {width} 1)
vstop3 stop_3 stop_2 pulse(0 {vdd} {first + 3*slot + 14.5*lsb} 50p 50p {width} 1)
vstop4 stop_4 stop_3 pulse(0 {vdd} {first + 4*slot + 18.5*lsb} 50p 50p {width} 1)
vstop5 stop_5 stop_4 pulse(0 {vdd} {first + 5*slot + 22.5*lsb} 50p 50p {width} 1)
vstop6 stop_6 stop_5 pulse(0 {vdd} {first + 6*slot + 26.5*lsb} 50p 50p {width} 1)
vstop7 stop_source stop_6 pulse(0 {vdd} {first + 7*slot + 29.5*lsb} 50p 50p {width} 1)

.control
* keep the forced 5 ps step: error control moves the line arrivals and DONE by picoseconds
tran 5p 129n

* lock record for the product script
set wr_singlescale
set wr_vecnames
wrdata convert_wave.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.rst_n) v(en)

* thermometer and its strobe for the setup and hold figures
wrdata convert_thermometer.txt v(start) v(done)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
+ v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32)

* registered codes, read just before the next conversion
let vhalf = v(vdd)[length(v(vdd)) - 1] / 2
let first = v(first_time)[0] * 1e-9
compose stops values 2.5 6.5 10.5 14.5 18.5 22.5 26.5 29.5
let j = 0
while j < length(stops)
  let ts = first + j*4n + 3.9n
  let stop = stops[j]
  set line = ( conversion $&stop )
  let k = 1
  while k <= 32
    meas tran bit find v(q$&k) at=$&ts > /dev/null
    if bit > vhalf
      set line = ( $line 1 )
    else
      set line = ( $line 0 )
    end
    let k = k + 1
  end
  echo $line
  let j = j + 1
end
.endc
.end
