set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each test file runs in its own interpreter. A file that ends without its
# totals line counts as one failure, and a skipped test as a failure too.
foreach file [lsort [glob -directory $folder *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    } else {
        puts "[file tail $file]: no totals line"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
