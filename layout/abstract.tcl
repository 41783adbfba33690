set cell $env(WAKE_CELL)
path search [concat [file join build mag] [path search]]
load $cell

# Obstructions cover each layer whole but for the pins, which stand at the
# cell's edge, so that the level above routes to the pins only.
file mkdir [file join build lef]
lef write [file join build lef $cell.lef] -hide
quit -noprompt
