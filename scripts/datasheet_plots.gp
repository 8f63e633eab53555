# Common look of the datasheet plots, loaded by every gnuplot script that
# scripts/datasheet_plots.tcl writes

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set encoding utf8
set grid lc rgb "#dddddd" lw 1
set border lw 1
set key box opaque samplen 2.5 spacing 1.1 font ",8"
set mxtics
set mytics

# tt, slow, fast (or inputs 1 to 3), then input 4
set linetype 1 lc rgb "#1f5fa8" lw 1.5 pt 7 ps 0.6
set linetype 2 lc rgb "#c0392b" lw 1.5 pt 5 ps 0.6
set linetype 3 lc rgb "#2e8b3a" lw 1.5 pt 9 ps 0.6
set linetype 4 lc rgb "#8a5a00" lw 1.5 pt 11 ps 0.6
