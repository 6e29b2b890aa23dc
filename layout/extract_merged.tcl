# Extraction of every finger for the merged netlist
set cell $env(CELL)
set out $env(OUT_DIR)

# Read the layout and flatten it, so that fingers of separate instances can merge later
drc off
gds read build/layout/$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Extract capacitance only, one device per finger
# Magic's own merge writes the first finger's junction areas for all of them, so
# layout/merged_netlist.py merges the fingers instead.
file mkdir $out
cd $out
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $cell.magic.spice
puts "$cell: extracted to $out/$cell.magic.spice"
quit -noprompt
