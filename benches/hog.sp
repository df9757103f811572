hog: cb device heating and current sharing under drive, with mismatch
.include ../ip/bazra.sp

.include harness.sp

* supply and range pin
vsup sup board {vdd}
vrng rsrc board {vdd}

xdut rfin rfout vdd gnd iptat range bazra

* -2 dbm available from 50 ohm, ramped over 10 cycles from 1 ns
.param pin_dbm=-2 vpk='2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))'
bsig sig gnd v='vpk*sin(2*3.14159265*24e9*(time-1n))*min(1, max(0, (time-1n)*24e9/10))'
rsig sig rfin 50
rload rfout gnd 50

* the thermal node t of each device holds its junction rise in kelvin
.save v(xdut.xcore.xcb.xqp1.t) v(xdut.xcore.xcb.xqp2.t) v(xdut.xcore.xcb.xqp3.t) v(xdut.xcore.xcb.xqp4.t)
.save v(xdut.xcore.xcb.xqn1.t) v(xdut.xcore.xcb.xqn2.t) v(xdut.xcore.xcb.xqn3.t) v(xdut.xcore.xcb.xqn4.t)
.save v(xdut.xcore.e_p) v(xdut.xcore.e_n)
.save v(xdut.xcore.xcb.ep1) v(xdut.xcore.xcb.ep2) v(xdut.xcore.xcb.ep3) v(xdut.xcore.xcb.ep4)
.save v(xdut.xcore.xcb.en1) v(xdut.xcore.xcb.en2) v(xdut.xcore.xcb.en3) v(xdut.xcore.xcb.en4)

.control
tran 1p 12n 0 5p

* equal ballast resistors, so the drop across each is its device's share
let rise = vector(8)
let drop = vector(8)
let index = 0
foreach side p n
  foreach slice 1 2 3 4
    meas tran junction avg v(xdut.xcore.xcb.xq{$side}{$slice}.t) from=10n to=12n
    let across = v(xdut.xcore.xcb.e{$side}{$slice}) - v(xdut.xcore.e_{$side})
    meas tran ballast avg across from=10n to=12n
    let rise[index] = junction
    let drop[index] = ballast
    let index = index + 1
  end
end
let tj_rise_max_k = vecmax(rise)
echo "tj_rise_max_k = $&tj_rise_max_k"
let share_p = drop[0,3]/mean(drop[0,3])
let share_n = drop[4,7]/mean(drop[4,7])
let slice_max_ratio = max(vecmax(share_p), vecmax(share_n))
echo "slice_max_ratio = $&slice_max_ratio"
.endc
.end
