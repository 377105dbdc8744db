boxa_xnx2_1 sizing bench
* ----------------------------------------------------------------------------
* sizing_xnx2.sp: boxa_xnx2_1 levels, supply current and delays
* ----------------------------------------------------------------------------
* Run in its own folder under build/sim. The folder's corner.spi gives the
* corner as .lib, .temp and .param supply, and its .spiceinit must set
* num_threads=1, because the setting is read before the deck is loaded.

.include corner.spi
.include ../cdl/boxa_xnx2_1.cdl
.csparam supply = {supply}

* Supplies
vvpwr vpwr 0 {supply}
vvpb  vpb  0 {supply}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* Vectors AB, 10 ns each, 50 ps ramps
*   00 01 00 10 00 11 01 10 01 11 10 11 00
va a 0 pwl(0 0 30n 0 30.05n {supply} 40n {supply} 40.05n 0 50n 0 50.05n {supply}
+ 60n {supply} 60.05n 0 70n 0 70.05n {supply} 80n {supply} 80.05n 0 90n 0
+ 90.05n {supply} 120n {supply} 120.05n 0)
vb b 0 pwl(0 0 10n 0 10.05n {supply} 20n {supply} 20.05n 0 50n 0 50.05n {supply}
+ 70n {supply} 70.05n 0 80n 0 80.05n {supply} 100n {supply} 100.05n 0 110n 0
+ 110.05n {supply} 120n {supply} 120.05n 0)

xcell a b vgnd vnb vpb vpwr x xn boxa_xnx2_1
cx  x  0 5f
cxn xn 0 5f

.control
set num_threads=1
tran 1p 130n

* Expected levels per vector
compose seq_a  values 0 0 0 1 0 1 0 1 0 1 1 1 0
compose seq_b  values 0 1 0 0 0 1 1 0 1 1 0 1 0
let half   = supply/2
let xr_hi  = supply
let xr_lo  = 0
let xnr_hi = supply
let xnr_lo = 0
let worst_i = 0
let logic_errors = 0

* Sample at the end of each hold
echo "vector  A B     X      XN     xr     xnr    i(vpwr)"
let k = 1
while k < 13
  let t = k*10n + 9.95n
  meas tran vx   find v(x)             at=$&t
  meas tran vxn  find v(xn)            at=$&t
  meas tran vxr  find v(xcell.xr)      at=$&t
  meas tran vxnr find v(xcell.xnr)     at=$&t
  meas tran ivdd find vvpwr#branch     at=$&t
  let bit_a = seq_a[k]
  let bit_b = seq_b[k]
  let parity = bit_a + bit_b - 2*bit_a*bit_b
  let iout = -ivdd
  if parity > 0.5
    if vx < 0.9*supply
      let logic_errors = logic_errors + 1
    end
    if vxn > 0.1*supply
      let logic_errors = logic_errors + 1
    end
    if vxr < xr_hi
      let xr_hi = vxr
    end
    if vxnr > xnr_lo
      let xnr_lo = vxnr
    end
  else
    if vxn < 0.9*supply
      let logic_errors = logic_errors + 1
    end
    if vx > 0.1*supply
      let logic_errors = logic_errors + 1
    end
    if vxnr < xnr_hi
      let xnr_hi = vxnr
    end
    if vxr > xr_lo
      let xr_lo = vxr
    end
  end
  if iout > worst_i
    let worst_i = iout
  end
  echo "state $&k $&bit_a $&bit_b $&vx $&vxn $&vxr $&vxnr $&iout"
  let k = k + 1
end

* A to X and XN delays with B held
meas tran d_ar_b0_x  trig v(a) val=half rise=1 td=29n targ v(x)  val=half rise=1 td=29n
meas tran d_ar_b0_xn trig v(a) val=half rise=1 td=29n targ v(xn) val=half fall=1 td=29n
meas tran d_af_b0_x  trig v(a) val=half fall=1 td=39n targ v(x)  val=half fall=1 td=39n
meas tran d_af_b0_xn trig v(a) val=half fall=1 td=39n targ v(xn) val=half rise=1 td=39n
meas tran d_af_b1_x  trig v(a) val=half fall=1 td=59n targ v(x)  val=half rise=1 td=59n
meas tran d_af_b1_xn trig v(a) val=half fall=1 td=59n targ v(xn) val=half fall=1 td=59n
meas tran d_ar_b1_x  trig v(a) val=half rise=1 td=89n targ v(x)  val=half fall=1 td=89n
meas tran d_ar_b1_xn trig v(a) val=half rise=1 td=89n targ v(xn) val=half rise=1 td=89n

echo "xr_high = $&xr_hi"
echo "xr_low = $&xr_lo"
echo "xnr_high = $&xnr_hi"
echo "xnr_low = $&xnr_lo"
echo "supply_current = $&worst_i"
echo "logic_errors = $&logic_errors"
.endc

.end
