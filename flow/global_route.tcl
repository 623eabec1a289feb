source [file join [file dirname [info script]] padding.tcl]

# The detailed router finds every pin's access again for itself, which took as long as this step's own search
# (7 CPU minutes each), so the global router places pins from their shapes instead.
proc pin_access {args} {
    puts "pin access left to the detailed router"
}
