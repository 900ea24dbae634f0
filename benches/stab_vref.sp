* stab_vref: phase margin of the VREF follower
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include alive.spice
ITIAN 0 vref dc 0 ac 0
.control
set loop_probe = xdut.vloopvref
set loop_return = vref
set loop_drive = xdut.vref_inn
.endc
.include tian.spice
.end
