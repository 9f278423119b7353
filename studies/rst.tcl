namespace eval rst {}

# an RST list table with a header row
proc rst::list_table {header rows {title {}}} {
    set text [list [string trimright ".. list-table:: $title"] "   :header-rows: 1" ""]
    foreach row [list $header {*}$rows] {
        set first 1
        foreach cell $row {
            lappend text [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    join $text \n
}
