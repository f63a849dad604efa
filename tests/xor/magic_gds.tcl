set directory $::env(XOR_DIRECTORY)
set cell $::env(XOR_CELL)
set output $::env(XOR_OUTPUT)

# LOAD
cd $directory
puts "XOR-LOAD-BEGIN"
if {[catch {load $cell} message]} {
    puts "XOR-ERROR: load $cell failed: $message"
    quit -noprompt
}
puts "XOR-LOAD-END"

# STREAM OUT
if {[catch {gds write $output} message]} {
    puts "XOR-ERROR: gds write failed: $message"
}
quit -noprompt
