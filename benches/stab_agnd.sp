* stab_agnd: phase margin of the AGND buffer
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include alive.spice
ITIAN 0 agnd dc 0 ac 0
.control
set loop_probe = xdut.vloopagnd
set loop_return = agnd
set loop_drive = xdut.agnd_inn
.endc
.include tian.spice
.end
