suisigma model blocks: each integrator's response from its input and its dac port, its offset, and the dac levels

* The first integrator is driven at the modulator's input and at its dac
* port, with int2 after it; 400 kohm from each int2 output back to its summing
* node holds that node at a virtual ground, as the running loop does in the
* band, so R2 loads OTA1 as in the modulator. The second integrator is driven
* from a source at its input, at its dac port and at its forward input. Inductors from each output
* back to its summing node close the integrators' own loops at dc only, so the
* summing nodes hold each OTA's own offset; from 1 Hz up they are open.

vsup vdd 0 {vdd}
vcm cm 0 {vcmi}

.subckt front inp inn d1p d1n x1p x1n cm vdd vss
xint1 inp inn d1p d1n x1p x1n x1p x1n vdd vss int1
xint2 x1p x1n cm cm cm cm x2p x2n x2p x2n vdd vss int2
xcmp x2p x2n vss q qb vdd vss comparator
l1p x1p xint1.sump 1e12
l1n x1n xint1.sumn 1e12
rgp x2p xint2.sump 400k
rgn x2n xint2.sumn 400k
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f
.ends front

.subckt back inp inn d2p d2n fwdp fwdn x2p x2n vdd vss
xint2 inp inn d2p d2n fwdp fwdn x2p x2n x2p x2n vdd vss int2
xcmp x2p x2n vss q qb vdd vss comparator
l2p x2p xint2.sump 1e12
l2n x2n xint2.sumn 1e12
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f
.ends back

vup up 0 dc {vcmi} ac 0.5
vun un 0 dc {vcmi} ac -0.5
xu up un cm cm x1up x1un cm vdd 0 front

vap ap 0 dc {vcmi} ac 0.5
van an 0 dc {vcmi} ac -0.5
xa cm cm ap an x1ap x1an cm vdd 0 front

vbp bp 0 dc {vcmi} ac 0.5
vbn bn 0 dc {vcmi} ac -0.5
xb bp bn cm cm cm cm x2bp x2bn vdd 0 back

vcp cp 0 dc {vcmi} ac 0.5
vcn cn 0 dc {vcmi} ac -0.5
xc cm cm cp cn cm cm x2cp x2cn vdd 0 back

vfp fp 0 dc {vcmi} ac 0.5
vfn fn 0 dc {vcmi} ac -0.5
xf cm cm cm cm fp fn x2fp x2fn vdd 0 back

* dac legs with the bit forced, into a chain of their own
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
vq q 0 {vdd}
vqb qb 0 0
xdac q qb vrefp vrefn d1p d1n d2p d2n vdd 0 dac
xd1 cm cm d1p d1n dx1p dx1n cm vdd 0 front
xd2 cm cm d2p d2n cm cm dx2p dx2n vdd 0 back

.control
set num_threads=1
op
let vsum1 = v(xu.xint1.sump) - v(xu.xint1.sumn)
let vsum2 = v(xb.xint2.sump) - v(xb.xint2.sumn)
let vd1_high = v(d1p) - v(d1n)
let vd2_high = v(d2p) - v(d2n)
echo "vsum1 $&vsum1" > integrators.txt
echo "vsum2 $&vsum2" >> integrators.txt
echo "vd1_high $&vd1_high" >> integrators.txt
echo "vd2_high $&vd2_high" >> integrators.txt
let supply = v(vdd)
alter vq dc = 0
alter vqb dc = $&supply
op
let vd1_low = v(d1p) - v(d1n)
let vd2_low = v(d2p) - v(d2n)
echo "vd1_low $&vd1_low" >> integrators.txt
echo "vd2_low $&vd2_low" >> integrators.txt

* responses from 1 Hz, through the band, up to the clock frequency; the
* list lives in the const plot, because each ac run makes a plot of its own
setplot const
compose frequencies values 1 22k 100k 500k 2meg 5.632meg 11.264meg
foreach point 0 1 2 3 4 5 6
  let frequency = const.frequencies[$point]
  ac lin 1 $&frequency $&frequency
  echo "frequency$point $&frequency" >> integrators.txt
  let x1u = v(x1up) - v(x1un)
  let s1u = v(xu.xint1.sump) - v(xu.xint1.sumn)
  let x1a = v(x1ap) - v(x1an)
  let s1a = v(xa.xint1.sump) - v(xa.xint1.sumn)
  let x2b = v(x2bp) - v(x2bn)
  let s2b = v(xb.xint2.sump) - v(xb.xint2.sumn)
  let x2c = v(x2cp) - v(x2cn)
  let s2c = v(xc.xint2.sump) - v(xc.xint2.sumn)
  let x2f = v(x2fp) - v(x2fn)
  let s2f = v(xf.xint2.sump) - v(xf.xint2.sumn)
  let x1u_re = real(x1u)
  let x1u_im = imag(x1u)
  let s1u_re = real(s1u)
  let s1u_im = imag(s1u)
  let x1a_re = real(x1a)
  let x1a_im = imag(x1a)
  let s1a_re = real(s1a)
  let s1a_im = imag(s1a)
  let x2b_re = real(x2b)
  let x2b_im = imag(x2b)
  let s2b_re = real(s2b)
  let s2b_im = imag(s2b)
  let x2c_re = real(x2c)
  let x2c_im = imag(x2c)
  let s2c_re = real(s2c)
  let s2c_im = imag(s2c)
  let x2f_re = real(x2f)
  let x2f_im = imag(x2f)
  let s2f_re = real(s2f)
  let s2f_im = imag(s2f)
  echo "x1u_re$point $&x1u_re" >> integrators.txt
  echo "x1u_im$point $&x1u_im" >> integrators.txt
  echo "s1u_re$point $&s1u_re" >> integrators.txt
  echo "s1u_im$point $&s1u_im" >> integrators.txt
  echo "x1a_re$point $&x1a_re" >> integrators.txt
  echo "x1a_im$point $&x1a_im" >> integrators.txt
  echo "s1a_re$point $&s1a_re" >> integrators.txt
  echo "s1a_im$point $&s1a_im" >> integrators.txt
  echo "x2b_re$point $&x2b_re" >> integrators.txt
  echo "x2b_im$point $&x2b_im" >> integrators.txt
  echo "s2b_re$point $&s2b_re" >> integrators.txt
  echo "s2b_im$point $&s2b_im" >> integrators.txt
  echo "x2c_re$point $&x2c_re" >> integrators.txt
  echo "x2c_im$point $&x2c_im" >> integrators.txt
  echo "s2c_re$point $&s2c_re" >> integrators.txt
  echo "s2c_im$point $&s2c_im" >> integrators.txt
  echo "x2f_re$point $&x2f_re" >> integrators.txt
  echo "x2f_im$point $&x2f_im" >> integrators.txt
  echo "s2f_re$point $&s2f_re" >> integrators.txt
  echo "s2f_im$point $&s2f_im" >> integrators.txt
end
.endc
.end
