# Pass and fail counting shared by the script tests

set passed 0
set failed 0

proc pass_if {name ok got} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: got $got"
    }
}

proc expect_error {name script pattern} {
    set raised [catch {uplevel 1 $script} message]
    pass_if $name [expr {$raised && [string match $pattern $message]}] \
        "'$message' where an error matching '$pattern' was wanted"
}

proc report {suite} {
    global passed failed
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
