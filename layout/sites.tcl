set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout template.tcl]
upvar 0 otr::T T

set path [lindex $argv 0]
file mkdir [file dirname $path]
set f [open $path w]
puts $f "# Sites of the otter-fold cells beside the kit's CoreSite, written by layout/sites.tcl from layout/template.tcl"
puts $f "VERSION 5.7 ;"
puts $f "BUSBITCHARS \"\[\]\" ;"
puts $f "DIVIDERCHAR \"/\" ;"
puts $f ""
puts $f "SITE $T(double_site)"
puts $f "    CLASS       CORE ;"
puts $f "    SYMMETRY    Y ;"
puts $f "    SIZE        [format %.2f $T(site_w)] BY [format %.2f $T(double_h)] ;"
puts $f "END $T(double_site)"
puts $f ""
puts $f "END LIBRARY"
close $f
