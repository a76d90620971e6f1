set cell $env(CELL)
load [file join build mag $cell]
gds write [file join build gds $cell.gds]
