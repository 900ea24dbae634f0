* stab_core: phase margin of the core loop, probe between the core amplifier and VBG
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include alive.spice
ITIAN 0 xdut.xcore.loopa dc 0 ac 0
.control
set loop_probe = xdut.xcore.vloop
set loop_return = xdut.xcore.loopa
set loop_drive = xdut.vbg
.endc
.include tian.spice
.end
