# SPICE NUMBERS
# Only the scale suffixes are taken, so a garbled value stops the caller instead of
# being read the way ngspice would silently read it.

namespace eval spice {
    variable scales {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc spice::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        error "'$text' has an unknown scale '$suffix'"
    }
    return [expr {double($mantissa) * [dict get $scales $suffix]}]
}
