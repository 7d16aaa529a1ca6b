* ncurve: leakage-current N-curves of one gulf_bitcell, both storage nodes
xdut wwl rwl wbl wblb rbl vdd 0 gulf_bitcell
* column write driver, off (WEN low) except for the write curves
xwdrv d wen wbl wblb vdd 0 gulf_wdrv
vdd vdd 0 {vdd}

* wordline, data and bitline sources, 100 ohm source impedance each
vwwl wwl_s 0 0
rwwl wwl_s wwl 100
vrwl rwl_s 0 {vdd}
rrwl rwl_s rwl 100
vrbl rbl_s 0 {vdd}
rrbl rbl_s rbl 100
vwen wen_s 0 0
rwen wen_s wen 100
vd d_s 0 0
rd d_s d 100
vwbl wbl_s 0 {vdd}
rwbl wbl_s wbl 100
vwblb wblb_s 0 {vdd}
rwblb wblb_s wblb 100

* node sweep sources: 1 mohm to the swept node, 1e15 ohm (open, under 1 fA) to
* the other; alter moves the sweep, so all six curves share one mismatch draw
vq sq 0 0
rq sq xdut.q 1m
vqb sqb 0 0
rqb sqb xdut.qb 1e15

* supply as a control-block vector (v(vdd) would shadow a vector named vdd)
.csparam vsupply = {vdd}

.control
set wr_singlescale
set wr_vecnames
let vstop = vsupply + 0.1

* read curve: write port off, read port on
alter vwwl dc = 0
alter vrwl dc = $&vsupply
dc vq -0.1 $&vstop 1m
let i_in = -i(vq)
wrdata read_q.txt v(xdut.q) i_in v(xdut.qb)
alter rq = 1e15
alter rqb = 1m
dc vqb -0.1 $&vstop 1m
let i_in = -i(vqb)
wrdata read_qb.txt v(xdut.qb) i_in v(xdut.q)

* write-port curve: write wordline on, both write bitlines at VDD
alter vwwl dc = $&vsupply
alter vrwl dc = 0
dc vqb -0.1 $&vstop 1m
let i_in = -i(vqb)
wrdata wport_qb.txt v(xdut.qb) i_in v(xdut.q)
alter rqb = 1e15
alter rq = 1m
dc vq -0.1 $&vstop 1m
let i_in = -i(vq)
wrdata wport_q.txt v(xdut.q) i_in v(xdut.qb)

* write curve on Q: driver pulls WBL low (D = 0), its source opened
alter vwen dc = $&vsupply
alter vd dc = 0
alter rwbl = 1e15
dc vq -0.1 $&vstop 1m
let i_in = -i(vq)
wrdata write_q.txt v(xdut.q) i_in v(xdut.qb)

* write curve on QB: driver pulls WBLB low (D = 1)
alter rwbl = 100
alter rwblb = 1e15
alter vd dc = $&vsupply
alter rq = 1e15
alter rqb = 1m
dc vqb -0.1 $&vstop 1m
let i_in = -i(vqb)
wrdata write_qb.txt v(xdut.qb) i_in v(xdut.q)
.endc
.end
