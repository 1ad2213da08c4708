set cell $env(CELL)
load $cell
gds write $cell
quit -noprompt
