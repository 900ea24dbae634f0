* Starting guesses for the macro's operating point
* The bandgap loop, the folded core amplifier and five buffers make a large Newton problem,
* and gmin stepping alone found no operating point at some supplies and temperatures.
.nodeset v(xdut.vbg)=1.2 v(xdut.xcore.base)=1.04 v(xdut.vptat)=0.42 v(xdut.xcore.high_z)=0.62 v(xdut.xcore.mirror)=0.66
+ v(xdut.xcore.sense1)={vdd-1.25} v(xdut.xcore.sense2)={vdd-1.25} v(xdut.xcore.pbias)={vdd-1.25}
+ v(xdut.xcore.fold_out)={vdd-0.38} v(xdut.xcore.fold_mirror)={vdd-0.38} v(xdut.xcore.pcascode)={vdd-1.25}
+ v(xdut.xcore.cascode_gate)=2.2 v(xdut.xcore.startup_gate)=0.1 v(xdut.xcore.collector1)=1.25 v(xdut.xcore.collector2)=1.25
