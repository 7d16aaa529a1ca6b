* column: write and read both values in rows 0 and 15 of one gulf_column
xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ pre_b wen d sae vref q vdd 0 gulf_column
vdd vdd 0 {vdd}

* 20 ns cycles from 2 ns: 0 write row 0 = 1, 1 write row 15 = 0, 2 read row 0,
* 3 read row 15, 4 write row 0 = 0, 5 write row 15 = 1, 6 read row 15, 7 read
* row 0, so Q toggles on every read. In a cycle from t0: PRE_B high at t0,
* WEN t0+0.5 to t0+7, wordline t0+1 to t0+6, SAE t0+5 to t0+9, PRE_B low at
* t0+9.5. Drivers of 500 ohm with 0.2 ns edges, as the decoder and control.
vpre pre_s 0 pwl(0 0 2n 0 2.2n {vdd} 9.5n {vdd} 9.7n 0 22n 0 22.2n {vdd} 29.5n {vdd} 29.7n 0
+ 42n 0 42.2n {vdd} 49.5n {vdd} 49.7n 0 62n 0 62.2n {vdd} 69.5n {vdd} 69.7n 0 82n 0 82.2n {vdd} 89.5n {vdd} 89.7n 0
+ 102n 0 102.2n {vdd} 109.5n {vdd} 109.7n 0 122n 0 122.2n {vdd} 129.5n {vdd} 129.7n 0 142n 0 142.2n {vdd} 149.5n {vdd} 149.7n 0)
rpre pre_s pre_b 500
vwen wen_s 0 pwl(0 0 2.5n 0 2.7n {vdd} 9n {vdd} 9.2n 0 22.5n 0 22.7n {vdd} 29n {vdd} 29.2n 0
+ 82.5n 0 82.7n {vdd} 89n {vdd} 89.2n 0 102.5n 0 102.7n {vdd} 109n {vdd} 109.2n 0)
rwen wen_s wen 500
vd d_s 0 pwl(0 {vdd} 22n {vdd} 22.2n 0 102n 0 102.2n {vdd})
rd d_s d 500
vwwl0 wwl0_s 0 pwl(0 0 3n 0 3.2n {vdd} 8n {vdd} 8.2n 0 83n 0 83.2n {vdd} 88n {vdd} 88.2n 0)
rwwl0 wwl0_s wwl0 500
vwwl15 wwl15_s 0 pwl(0 0 23n 0 23.2n {vdd} 28n {vdd} 28.2n 0 103n 0 103.2n {vdd} 108n {vdd} 108.2n 0)
rwwl15 wwl15_s wwl15 500
vrwl0 rwl0_s 0 pwl(0 0 43n 0 43.2n {vdd} 48n {vdd} 48.2n 0 143n 0 143.2n {vdd} 148n {vdd} 148.2n 0)
rrwl0 rwl0_s rwl0 500
vrwl15 rwl15_s 0 pwl(0 0 63n 0 63.2n {vdd} 68n {vdd} 68.2n 0 123n 0 123.2n {vdd} 128n {vdd} 128.2n 0)
rrwl15 rwl15_s rwl15 500
vsae sae_s 0 pwl(0 0 47n 0 47.2n {vdd} 51n {vdd} 51.2n 0 67n 0 67.2n {vdd} 71n {vdd} 71.2n 0
+ 127n 0 127.2n {vdd} 131n {vdd} 131.2n 0 147n 0 147.2n {vdd} 151n {vdd} 151.2n 0)
rsae sae_s sae 500

* idle wordlines held low by their drivers
rwwl1 wwl1 0 500
rwwl2 wwl2 0 500
rwwl3 wwl3 0 500
rwwl4 wwl4 0 500
rwwl5 wwl5 0 500
rwwl6 wwl6 0 500
rwwl7 wwl7 0 500
rwwl8 wwl8 0 500
rwwl9 wwl9 0 500
rwwl10 wwl10 0 500
rwwl11 wwl11 0 500
rwwl12 wwl12 0 500
rwwl13 wwl13 0 500
rwwl14 wwl14 0 500
rrwl1 rwl1 0 500
rrwl2 rwl2 0 500
rrwl3 rwl3 0 500
rrwl4 rwl4 0 500
rrwl5 rwl5 0 500
rrwl6 rwl6 0 500
rrwl7 rwl7 0 500
rrwl8 rwl8 0 500
rrwl9 rwl9 0 500
rrwl10 rwl10 0 500
rrwl11 rwl11 0 500
rrwl12 rwl12 0 500
rrwl13 rwl13 0 500
rrwl14 rwl14 0 500

* reference at 0.8 VDD, between the levels of a read '1' and '0', through the
* string's tap resistance; 100 fF for the reference's own cap and the other SAs
vref vref_s 0 {0.8*vdd}
rref vref_s vref 5k
cref vref 0 100f

* next stage: 20 fF on Q
cq q 0 20f

* rows 0 and 15 start opposite to their first write, rows 1 to 14 hold '0',
* whose read stacks leak on RBL while a '1' is read
.ic v(xdut.xc0.q)=0 v(xdut.xc0.qb)={vdd} v(xdut.xc15.q)={vdd} v(xdut.xc15.qb)=0
.ic v(xdut.xc1.q)=0 v(xdut.xc1.qb)={vdd} v(xdut.xc2.q)=0 v(xdut.xc2.qb)={vdd}
.ic v(xdut.xc3.q)=0 v(xdut.xc3.qb)={vdd} v(xdut.xc4.q)=0 v(xdut.xc4.qb)={vdd}
.ic v(xdut.xc5.q)=0 v(xdut.xc5.qb)={vdd} v(xdut.xc6.q)=0 v(xdut.xc6.qb)={vdd}
.ic v(xdut.xc7.q)=0 v(xdut.xc7.qb)={vdd} v(xdut.xc8.q)=0 v(xdut.xc8.qb)={vdd}
.ic v(xdut.xc9.q)=0 v(xdut.xc9.qb)={vdd} v(xdut.xc10.q)=0 v(xdut.xc10.qb)={vdd}
.ic v(xdut.xc11.q)=0 v(xdut.xc11.qb)={vdd} v(xdut.xc12.q)=0 v(xdut.xc12.qb)={vdd}
.ic v(xdut.xc13.q)=0 v(xdut.xc13.qb)={vdd} v(xdut.xc14.q)=0 v(xdut.xc14.qb)={vdd}

.csparam vsupply = {vdd}

.control
tran 20p 162n

* cell states after each write, 2 ns before the next cycle
meas tran w0 find v(xdut.xc0.q) at=20n
meas tran w1 find v(xdut.xc15.q) at=40n
meas tran w4 find v(xdut.xc0.q) at=100n
meas tran w5 find v(xdut.xc15.q) at=120n

* Q of each read, latched, 2 ns before the next cycle
meas tran r2 find v(q) at=60n
meas tran r3 find v(q) at=80n
meas tran r6 find v(q) at=140n
meas tran r7 find v(q) at=160n

* RBL at SAE rise, for the record
meas tran rbl_one find v(xdut.rbl) at=47n
meas tran rbl_zero find v(xdut.rbl) at=67n

let half = vsupply / 2
let errors = (w0 lt half) + (w1 gt half) + (w4 gt half) + (w5 lt half)
let errors = errors + (r2 lt half) + (r3 gt half) + (r6 lt half) + (r7 gt half)
let rbl_one_mv = 1000 * rbl_one
let rbl_zero_mv = 1000 * rbl_zero
echo errors = $&errors
echo rbl_one_mv = $&rbl_one_mv
echo rbl_zero_mv = $&rbl_zero_mv
.endc
.end
