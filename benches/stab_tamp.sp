* stab_tamp: phase margin of the temperature amplifier, probe in its feedback path
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include alive.spice
ITIAN 0 tout dc 0 ac 0
.control
set loop_probe = xdut.xtemp.vloop
set loop_return = tout
set loop_drive = xdut.xtemp.loopb
.endc
.include tian.spice
.end
