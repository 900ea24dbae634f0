* stab_refp: phase margin of the REFP buffer with its tree, opened at its INN pin
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
.include nodeset.spice
.include nodeset_thermal.spice
.include alive.spice

* the macro with this one loop opened by Tian's probe
.subckt paitra_open VDD VSS RANGE VREF AGND REFP REFN TOUT
XBLOCKS VDD VSS RANGE VREF AGND REFP REFN TOUT VBG VBG VREF AGND FB DRIVE REFN TOUT paitra_blocks
VPROBE DRIVE FB dc 0 ac 0
ITIAN VSS FB dc 0 ac 0
.ends
XDUT vdd_pin 0 range vref agnd refp refn tout paitra_open

.control
set loop_return = xdut.fb
set loop_drive = xdut.drive
.endc
.include tian.spice
.end
