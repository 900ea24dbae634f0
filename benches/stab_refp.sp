* stab_refp: phase margin of the REFP buffer with its tree
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include alive.spice
ITIAN 0 xdut.fb dc 0 ac 0
.control
set loop_probe = xdut.vlooprefp
set loop_return = xdut.fb
set loop_drive = xdut.fb_inn
.endc
.include tian.spice
.end
