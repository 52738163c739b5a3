# Run from the project root after make layout.
# Magic extracts the devices and the wiring capacitance but has no device for
# the kit's isolbox, so the isolbox is added to its netlist with the size of
# its NWell ring and the nets of its ring, of the well's tie and of the
# substrate, all read from the drawing.

units microns
drc off
set output build/layout
set schematic design/sar_bootstrap.spice

gds readonly true
gds read $output/sar_bootstrap.gds
load sar_bootstrap
select top cell
flatten sar_bootstrap_flat
load sar_bootstrap_flat

# isolbox size and nets
select top cell
select clear
select area dnwell
lassign [select bbox] x0 y0 x1 y1
box values [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
select clear
select area nwell
lassign [select bbox] left bottom right top
set length [format %g [expr {round(($right - $left) * 100) / 100.0}]]
set width [format %g [expr {round(($top - $bottom) * 100) / 100.0}]]

box values [expr {$x0 + 1}] [expr {$y0 + 1}] [expr {$x1 - 1}] [expr {$y1 - 1}]
select clear
select area psubdiffcont
set isolated [getnode]

box values $x0 $y0 [expr {$x0 + 0.6}] $y1
select clear
select area ntapdiffcont
set ring [getnode]

if {$isolated eq "" || $ring eq ""} {
    puts stderr "no well tie or no ring contact found in the isolated well"
    exit 1
}

# capacitance only, 1 aF and above
set root [pwd]
cd $output
extract all
ext2spice lvs
ext2spice cthresh 0.001
ext2spice -o sar_bootstrap_flat.spice

set file [open sar_bootstrap_flat.ext]
regexp -line {^substrate "([^"]+)"} [read $file] -> substrate
close $file

set file [open sar_bootstrap_flat.spice]
set lines [split [read $file] \n]
close $file
cd $root

set file [open $schematic]
regexp -line {^\.subckt sar_bootstrap .*$} [read $file] header
close $file

# The schematic's port order, after a check that the drawing has the same ports.
set netlist [list "* sar_bootstrap as drawn, extracted by Magic with the isolbox added"]
foreach line $lines {
    if {[string match ".subckt *" $line]} {
        if {[lsort [lrange $line 2 end]] ne [lsort [lrange $header 2 end]]} {
            puts stderr "ports of the drawing, [lrange $line 2 end], differ from the schematic's"
            exit 1
        }
        lappend netlist $header
    } elseif {$line eq ".ends"} {
        lappend netlist "Xisolation $isolated $ring $substrate isolbox l=${length}u w=${width}u"
        lappend netlist $line
    } elseif {$line ne "" && ![string match "\\**" $line]} {
        lappend netlist $line
    }
}

set file [open $output/sar_bootstrap.extracted.spice w]
puts $file [join $netlist \n]
close $file
puts "isolbox $isolated $ring $substrate l=$length w=$width"
quit -noprompt
