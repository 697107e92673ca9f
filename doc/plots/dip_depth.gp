# ----------------------------------------------------------------------------
# dip_depth.gp  time from dip to flag set against depth
# ----------------------------------------------------------------------------

load "doc/plots/style.gp"
set output "doc/dip_depth.png"
table(corner) = sprintf("doc/curves/dip_%s.dat", word(corners, corner))

# The first four corners are drawn. fs, the fifth, is not: the datasheet
# withdraws its set times (section 3.4).
drawn = 4

# The depths are spaced by ratio, so both axes are logarithmic, and the depth
# axis spans the tables' own depths with a margin.
low = 1e9
high = 0
do for [corner = 1:drawn] {
    stats table(corner) using 1 nooutput
    low = (STATS_min < low) ? STATS_min : low
    high = (STATS_max > high) ? STATS_max : high
}

set xlabel "Dip below the trimmed trip (mV)"
set ylabel "Time to flag set (ms)"
set logscale xy
set xrange [low / 1.3 : high * 1.3]
set xtics add ("2" 2, "5" 5, "20" 20, "50" 50, "200" 200, "500" 500)
set format xy "%g"
set key top right

plot for [corner = 1:drawn] table(corner) using 1:2 \
         with linespoints ls corner title word(corners, corner)
