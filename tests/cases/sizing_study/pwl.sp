Pulse measurement on written PWL waveforms with known crossings

* At 0.6 V: in crosses at 110 and 210 ps, y1 at 160 and 320 ps, y2 at 250
* and 410 ps. y3 peaks at 0.5 V and never crosses.
Vin in 0 pwl(0 0 100p 0 120p 1.2 200p 1.2 220p 0)
Vy1 y1 0 pwl(0 0 150p 0 170p 1.2 300p 1.2 340p 0)
Vy2 y2 0 pwl(0 0 240p 0 260p 1.2 400p 1.2 420p 0)
Vy3 y3 0 pwl(0 0 300p 0 350p 0.5 400p 0)
Rin in 0 1k
Ry1 y1 0 1k
Ry2 y2 0 1k
Ry3 y3 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 600p 0 1p
wrdata wave.txt v(in) v(y1) v(y2) v(y3)
.endc

.end
