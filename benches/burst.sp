burst: 24 ghz tone of -2 dbm available in two 60 ns bursts gap ns apart, high range
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra

* -2 dbm available from 50 ohm from 1 ns, every edge ramped over 10 cycles. The tone
* turns off at 61 ns and on again gap ns later. With gap=0 the falling and rising ramps
* add up to exactly one, so that run is one unbroken 150 ns tone
.param gap=30
.param pin_dbm=-2 vpk='2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))'
.param t_off=61e-9 t_on={61e-9+gap*1e-9}
bsig sig gnd v='vpk*sin(2*3.14159265*24e9*(time-1n))*min(1, max(0, (time-1n)*24e9/10))*(min(1, max(0, 1 - (time-t_off)*24e9/10)) + min(1, max(0, (time-t_on)*24e9/10)))'
rsig sig rfin 50
rload rfout gnd 50

.save v(rfout) l.xdut.xcore.xobal.lp1#branch l.xdut.xcore.xobal.lp2#branch v(xdut.line)
.save v(xdut.xcore.xcb.xqp1.t) v(xdut.xcore.xcb.xqp2.t) v(xdut.xcore.xcb.xqp3.t) v(xdut.xcore.xcb.xqp4.t)
.save v(xdut.xcore.xcb.xqn1.t) v(xdut.xcore.xcb.xqn2.t) v(xdut.xcore.xcb.xqn3.t) v(xdut.xcore.xcb.xqn4.t)

.control
tran 1p 151n 0 2p

* output tone by its in-phase and quadrature parts, referred to the drive's start
let tone_i = v(rfout)*cos(2*pi*24e9*(time - 1n))
let tone_q = v(rfout)*sin(2*pi*24e9*(time - 1n))
let i_pair = l.xdut.xcore.xobal.lp2#branch - l.xdut.xcore.xobal.lp1#branch
let v_line = v(xdut.line)
let tj_p1 = v(xdut.xcore.xcb.xqp1.t)
let tj_p2 = v(xdut.xcore.xcb.xqp2.t)
let tj_p3 = v(xdut.xcore.xcb.xqp3.t)
let tj_p4 = v(xdut.xcore.xcb.xqp4.t)
let tj_n1 = v(xdut.xcore.xcb.xqn1.t)
let tj_n2 = v(xdut.xcore.xcb.xqn2.t)
let tj_n3 = v(xdut.xcore.xcb.xqn3.t)
let tj_n4 = v(xdut.xcore.xcb.xqn4.t)

* 1 ns means into burst.dat (about 18 kB, against tens of MB for the waveforms), after
* one row over 0.5 to 1 ns of idle. Each measure writes to /dev/null, because signoff
* would read every printed value as a figure. A window holds exactly 24 cycles, so the
* 2f terms of both tone parts average out
echo "time stop tone_i tone_q i_pair v_line tj_p1 tj_p2 tj_p3 tj_p4 tj_n1 tj_n2 tj_n3 tj_n4" > burst.dat
let start = 0.5n
let stop = 1n
let windows = floor(time[length(time) - 1]/1n + 1e-6)
while stop <= windows*1n + 1e-15
  meas tran m_i avg tone_i from=$&start to=$&stop > /dev/null
  meas tran m_q avg tone_q from=$&start to=$&stop > /dev/null
  meas tran m_pair avg i_pair from=$&start to=$&stop > /dev/null
  meas tran m_line avg v_line from=$&start to=$&stop > /dev/null
  meas tran m_p1 avg tj_p1 from=$&start to=$&stop > /dev/null
  meas tran m_p2 avg tj_p2 from=$&start to=$&stop > /dev/null
  meas tran m_p3 avg tj_p3 from=$&start to=$&stop > /dev/null
  meas tran m_p4 avg tj_p4 from=$&start to=$&stop > /dev/null
  meas tran m_n1 avg tj_n1 from=$&start to=$&stop > /dev/null
  meas tran m_n2 avg tj_n2 from=$&start to=$&stop > /dev/null
  meas tran m_n3 avg tj_n3 from=$&start to=$&stop > /dev/null
  meas tran m_n4 avg tj_n4 from=$&start to=$&stop > /dev/null
  echo "$&start $&stop $&m_i $&m_q $&m_pair $&m_line $&m_p1 $&m_p2 $&m_p3 $&m_p4 $&m_n1 $&m_n2 $&m_n3 $&m_n4" >> burst.dat
  let start = stop
  let stop = stop + 1n
end

* run times, kept out of the log for the same reason
rusage all > rusage.txt
.endc
.end
