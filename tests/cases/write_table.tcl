# One table in the column format of ngspice's wrdata
proc write_table {name header rows} {
    set channel [open $name w]
    puts $channel " [join $header {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.9e $value]
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}
