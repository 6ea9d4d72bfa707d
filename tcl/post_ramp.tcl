source [file join [file dirname [info script]] rfmeas.tcl]
set table [rfmeas::read_table [file join $env(SIGNOFF_DIR) ramp.txt]]
set times [dict get $table time]
foreach node {v(pa_en) v(att0) v(att1) v(att2)} {
  set out {}
  foreach t {100e-9 130e-9 200e-9 240e-9 370e-9 380e-9 460e-9 470e-9 550e-9 570e-9 600e-9} { lappend out [format %.2f [rfmeas::sample_at $times [dict get $table $node] $t]] }
  puts "$node $out"
}
