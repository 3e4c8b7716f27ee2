# antenna check of one cell with the kit's rules, in the steps of the kit's check_antenna.py
# run by guidra.checks.antenna, which sets GDS_FILE and TOP_CELL

# magic writes each violation to stderr, so stdout is flushed line by line to keep the two in order
fconfigure stdout -buffering line

crashbackups stop
drc off
snap internal

# a missing file or cell is no error to magic, which would then check an empty cell
gds read $::env(GDS_FILE)
if {[lsearch -exact [cellname list allcells] $::env(TOP_CELL)] < 0} {
    puts "antenna: no cell $::env(TOP_CELL) in $::env(GDS_FILE)"
    exit 2
}
load $::env(TOP_CELL)
select top cell
expand

extract do local
extract no all
extract all

# the first call only turns on the report of each violation, the second runs the check
antennacheck debug
antennacheck

puts "antenna summary: [feedback count] feedback entries at [cif scale out] um per unit"
quit -noprompt
