# CI times of a signoff run: checks from report.json, runs from their files

set ci_times_script [file join $root scripts ci_times.py]
set ci_times_copy [file join $root build tests ci_times]

# A copy of the good case with the files' times set by hand, since git
# keeps no times: the fft run at tt spans 136 s and the fault 322 s. Its
# files end in .txt, because .gitignore keeps every .log out.
proc ci_times_good_copy {} {
    variable root
    variable ci_times_copy
    file delete -force $ci_times_copy
    file mkdir [file dirname $ci_times_copy]
    file copy [file join $root tests cases ci_times_good] $ci_times_copy
    set start 1800000000
    file mtime $ci_times_copy/spec/fft/tt/header.spice $start
    file mtime $ci_times_copy/spec/fft/tt/command.txt [expr {$start + 136}]
    file mtime $ci_times_copy/faults/switch_halved/patch.txt $start
    file mtime $ci_times_copy/faults/switch_halved/run.txt [expr {$start + 322}]
    return $ci_times_copy
}

ok ci_times_good {
    lassign [run [python_exe] $ci_times_script [ci_times_good_copy]] code output
    assert {$code == 0} "exit $code: $output"
    foreach pattern {
        "*\n  spec * 434 s\n*"
        "*\n  faults * 341 s\n*"
        "*\n  fft * 136 s in all: tt 136\n*"
        "*\n  switch_halved * 322 s*"
    } {
        assert {[string match $pattern "$output\n"]} "no '$pattern' in: $output"
    }
    assert {[string match "*\n  lock * 0 s\n*" $output]} "no lock check in: $output"
}

ok ci_times_missing_report {
    lassign [run [python_exe] $ci_times_script [file join $root build tests no_such_run]] code output
    assert {$code == 1 && [string match "ci_times: *report.json*" $output]} "exit $code: $output"
}
ok ci_times_garbled_report {
    lassign [run [python_exe] $ci_times_script [file join $root tests cases ci_times_garbled]] code output
    assert {$code == 1 && [string match "ci_times: *report.json*" $output]} "exit $code: $output"
}
ok ci_times_empty_run {
    set folder [ci_times_good_copy]
    file mkdir $folder/spec/drain/tt
    lassign [run [python_exe] $ci_times_script $folder] code output
    assert {$code == 1 && [string match "ci_times: *drain/tt holds no files*" $output]} "exit $code: $output"
}
