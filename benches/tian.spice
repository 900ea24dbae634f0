* Loop gain by Tian's method: a voltage run and a current run at the probe xdut.vprobe, with the
* current source xdut.itian on its return side
.control
set wr_singlescale
set wr_vecnames
alter @v.xdut.vprobe[acmag]=1
ac dec 20 1 1g
let loop_return = v({$loop_return})
let loop_drive = v({$loop_drive})
wrdata loop_voltage.dat loop_return loop_drive
alter @v.xdut.vprobe[acmag]=0
alter @i.xdut.itian[acmag]=1
ac dec 20 1 1g
let i_probe = -i(v.xdut.vprobe)
wrdata loop_current.dat i_probe
.endc
