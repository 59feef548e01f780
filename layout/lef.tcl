# LEF view of one drawn block: magic -dnull -noconsole -rcfile MAGICRC layout/lef.tcl, with CELL,
# GDS, SPICE and LEF in the environment
gds readonly true
gds read $env(GDS)
load $env(CELL)

# the subcircuit's pins become ports, in its order
readspice $env(SPICE)

# everything but the pins is obstruction
lef write $env(LEF) -hide
quit -noprompt
