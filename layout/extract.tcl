# Capacitance-only extraction

set gds $env(LAYOUT_GDS)
set cell $env(LAYOUT_CELL)
set netlist $env(LAYOUT_NETLIST)

# Read the GDS into a scratch folder and flatten it, since Magic takes minutes over the ladder's
# overlapping cells where the flat array takes seconds
set scratch [file join [file dirname $netlist] extract $cell]
file mkdir $scratch
cd $scratch
drc off
gds read $gds
load $cell
select top cell
flatten flat
load flat
cellname delete $cell
cellname rename flat $cell
load $cell
select top cell

# Extract device and wiring capacitance, flattened, with no resistance
extract style ngspice()
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $netlist
puts "$cell: extracted to $netlist"
quit -noprompt
