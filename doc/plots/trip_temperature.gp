# ----------------------------------------------------------------------------
# trip_temperature.gp  falling trip against temperature, 27 C code
# ----------------------------------------------------------------------------

load "doc/plots/style.gp"
set output "doc/trip_temperature.png"
table = "doc/curves/trip_temperature.dat"

# The codes are read from the table's heading for the key.
codes = system("sed -n '1s/.*codes \\([0-9 ]*\\)).*/\\1/p' " . table)
if (words(codes) != 5) {
    print table . ": no five codes in the heading"
    exit status 1
}

set xlabel "Temperature (C)"
set ylabel "Falling trip (V)"
set xrange [-2:72]
set xtics 0, 10, 70
set yrange [1.30:1.70]
set ytics 0.05
set format y "%.2f"
set key inside top center maxrows 4 width -1

plot for [corner = 1:5] table using 1:(column(corner + 1)) \
         with linespoints ls corner title sprintf("%s, code %s", word(corners, corner), word(codes, corner)), \
     1.57 with lines ls 11 title "limits 1.33, 1.57 V", \
     1.33 with lines ls 11 notitle, \
     1.50 with lines ls 12 title "stretch 1.40, 1.50 V", \
     1.40 with lines ls 12 notitle
