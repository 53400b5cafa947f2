# flat copy of a drawn cell for the layout plot
set cell $env(CELL)
load $cell
flatten ${cell}_flat
load ${cell}_flat
save ${cell}_flat
quit -noprompt
