# net at each varactor terminal, read from the shapes drawn there
gds read vco.gds
load vco
flatten vco_flat
load vco_flat
select top cell
set points [open varactor_points.txt]
set nodes [open varactor_nodes.txt w]
while {[gets $points line] >= 0} {
    lassign $line name pin x y
    box values [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    # contacts carry metal1 too, and the kit's bars are mostly contact
    select area metal1,polycont,via1,ntapdiffcont,varcontact
    set node [expr {[llength [what -list]] && [llength [lindex [what -list] 0]] ? [getnode] : "none"}]
    puts $nodes "$name $pin $node"
    select clear
}
close $points
close $nodes

# everything else, with wiring capacitance
gds read vco_novar.gds
load vco_novar
flatten vco_novar_flat
load vco_novar_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o vco_magic.spice
puts "extracted"
quit -noprompt
