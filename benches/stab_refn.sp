* stab_refn: phase margin of the REFN follower, opened at its INN pin
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include nodeset.spice
.include alive.spice

* the macro with this one loop opened by Tian's probe
.subckt paitra_open VDD VSS RANGE VREF AGND REFP REFN TOUT
XBLOCKS VDD VSS RANGE VREF AGND REFP REFN TOUT VBG VBG VREF AGND FB FB DRIVE TOUT paitra_blocks
VPROBE DRIVE REFN dc 0 ac 0
ITIAN VSS REFN dc 0 ac 0
.ends
XDUT vdd_pin 0 range vref agnd refp refn tout paitra_open

.control
set loop_return = refn
set loop_drive = xdut.drive
.endc
.include tian.spice
.end
