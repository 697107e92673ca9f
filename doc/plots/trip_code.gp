# ----------------------------------------------------------------------------
# trip_code.gp  DC trip against trim code, five corners
# ----------------------------------------------------------------------------

load "doc/plots/style.gp"
set output "doc/trip_code.png"
table = "doc/curves/trip_code.dat"

set xlabel "Trim code"
set ylabel "DC trip, clear held (V)"
set xrange [-0.5:31.5]
set xtics 0, 4, 31
set mxtics 4
set yrange [1.1:2.1]
set ytics 0.1
set format y "%.2f"
set key top left

plot for [corner = 1:5] table using 1:(column(corner + 1)) \
         with linespoints ls corner title word(corners, corner), \
     1.45 with lines ls 12 title "1.45 V"
