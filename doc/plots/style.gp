# ----------------------------------------------------------------------------
# style.gp  terminal, frame and corner styles of the plots
# ----------------------------------------------------------------------------

# pngcairo draws smoother lines, the plain png terminal is the fallback
if (strstrt(GPVAL_TERMINALS, "pngcairo") > 0) {
    set terminal pngcairo size 640,400 font "Sans,10" noenhanced
} else {
    set terminal png size 640,400 noenhanced
}

set grid lc rgb "#d0d0d0"
set border lw 1
set key box opaque spacing 1.1

# corners, in the tables' column order
corners = "tt ss_cold ff_hot sf fs"
set style line 1 lc rgb "#000000" lw 2 pt 7 ps 0.6
set style line 2 lc rgb "#1f5fbf" lw 2 pt 5 ps 0.6
set style line 3 lc rgb "#c0392b" lw 2 pt 9 ps 0.7
set style line 4 lc rgb "#27864a" lw 2 pt 13 ps 0.7
set style line 5 lc rgb "#d68a00" lw 2 pt 11 ps 0.7

# limits
set style line 11 lc rgb "#606060" lw 1.5 dt 1
set style line 12 lc rgb "#606060" lw 1.5 dt 2
