#------------------------------------------------------------------------------
# verdict.tcl: case verdicts shared by the generator tests
#------------------------------------------------------------------------------

# A known weakness turns its failure into a listed miss.
proc verdict {name problem {known ""}} {
    if {$problem eq ""} {
        puts "pass: $name"
    } elseif {$known ne ""} {
        puts "miss: $name: $known"
    } else {
        puts "fail: $name: $problem"
    }
}

# The command must stop with an error that starts with who and holds words.
proc refusal {name who words command {known ""}} {
    if {![catch {uplevel #0 $command} message]} {
        verdict $name "accepted {$command}" $known
    } elseif {![string match "$who: *" $message] || [string first $words $message] < 0} {
        verdict $name "message '$message' lacks '$who: ...$words'" $known
    } else {
        verdict $name "" $known
    }
}

# The script must stop with an error holding the given words.
proc stopped {name words script} {
    if {![catch {uplevel #0 $script} message]} {
        verdict $name "accepted, returned '$message'"
    } elseif {[string first $words $message] < 0} {
        verdict $name "message '$message' lacks '$words'"
    } else {
        verdict $name ""
    }
}
