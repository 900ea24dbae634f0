* stab_refn: phase margin of the REFN follower
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include alive.spice
ITIAN 0 refn dc 0 ac 0
.control
set loop_probe = xdut.vlooprefn
set loop_return = refn
set loop_drive = xdut.refn_inn
.endc
.include tian.spice
.end
