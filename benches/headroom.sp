Oshmix bias headroom with the LO on
.include cells/oshmix.sp
.include benches/fixture.sp

.param gm0=0 quad0=0 gm1=0 quad1=0 tsw=1 rf_dbm=-30
Venv rf_env 0 {rf_emf(rf_dbm)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(xdut.vb_lo) v(xdut.xquad.src_p) v(xdut.xquad.src_n)

* LOW-POWER MODE AT -30 DBM
tran 1p 40n 25n 5p
let vsink_p = v(xdut.xquad.src_p)
let vsink_n = v(xdut.xquad.src_n)
let vbuf_sink_p = v(if_p)
let vbuf_sink_n = v(if_n)
let vif_cm = (v(if_p) + v(if_n))/2
let vb_lo = v(xdut.vb_lo)
wrdata headroom_lp.txt vsink_p vsink_n vbuf_sink_p vbuf_sink_n vif_cm vb_lo

* HIGH-LINEARITY MODE AT -20 DBM
alterparam gm0=1
alterparam quad0=1
alterparam gm1=1
alterparam quad1=1
alterparam rf_dbm=-20
reset
tran 1p 40n 25n 5p
let vsink_p = v(xdut.xquad.src_p)
let vsink_n = v(xdut.xquad.src_n)
let vbuf_sink_p = v(if_p)
let vbuf_sink_n = v(if_n)
let vif_cm = (v(if_p) + v(if_n))/2
let vb_lo = v(xdut.vb_lo)
wrdata headroom_hl.txt vsink_p vsink_n vbuf_sink_p vbuf_sink_n vif_cm vb_lo
.endc
.end
