# ----------------------------------------------------------------------------
# dip_depth.gp  time from dip to flag set against depth
# ----------------------------------------------------------------------------

load "doc/plots/style.gp"
set output "doc/dip_depth.png"

# fs is not drawn: its set times of this revision's characterisation were
# not reproduced by a later run of the same steps, and the datasheet
# withdraws them (section 3.4). The drawn corners are the first four of
# the style's list, so each keeps its line style.
drawn = "tt ss_cold ff_hot sf"
table(corner) = sprintf("doc/curves/dip_%s.dat", word(drawn, corner))

# The depths are spaced by ratio, so both axes are logarithmic, and the depth
# axis spans the tables' own depths with a margin.
low = 1e9
high = 0
do for [corner = 1:words(drawn)] {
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

plot for [corner = 1:words(drawn)] table(corner) using 1:2 \
         with linespoints ls corner title word(drawn, corner)
