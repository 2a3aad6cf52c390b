corners = "tt ss_cold ss_hot ff_cold ff_hot"
colors = "#000000 #0060c0 #c00000 #00a0a0 #e07000"
set terminal png size 640,420 font ",10" noenhanced
set grid
set key top left

set output out."/freq_vset.png"
set xlabel "Vset (V)"
set ylabel "Frequency (MHz)"
set xrange [0:0.36]
plot for [i=1:5] sweep."/".word(corners, i).".dat" using 1:2 with lines linecolor rgb word(colors, i) title word(corners, i), \
     for [i=1:5] plots."/".word(corners, i)."_transistors.dat" using 1:2 with points linecolor rgb word(colors, i) pointtype 7 \
         title (i == 1 ? "lines: model, points: transistors" : "")

set output out."/swing_vset.png"
set ylabel "Triangle peak-to-peak (V)"
set yrange [0.26:0.34]
set arrow 1 from 0,0.27 to 0.36,0.27 nohead dashtype 2
set arrow 2 from 0,0.33 to 0.36,0.33 nohead dashtype 2
set key bottom right
plot for [i=1:5] sweep."/".word(corners, i).".dat" using 1:4 with lines linecolor rgb word(colors, i) title word(corners, i), \
     for [i=1:5] plots."/".word(corners, i)."_transistors.dat" using 1:3 with points linecolor rgb word(colors, i) pointtype 7 \
         title (i == 1 ? "lines: model, points: transistors" : "")
unset arrow 1
unset arrow 2

set output out."/tri_sq.png"
set xlabel "Time (ns)"
set ylabel "Voltage (V)"
set autoscale
set yrange [0.7:1.1]
set key top right
plot plots."/tri_sq.dat" using 1:2 with lines linecolor rgb "#0060c0" title "TRI", \
     "" using 1:3 with lines linecolor rgb "#c00000" title "SQ"

set output out."/startup.png"
set xlabel "Time (us)"
set autoscale
set yrange [0:2]
set key top left
plot plots."/startup.dat" using 1:2 with lines linecolor rgb "#000000" title "VDD", \
     "" using 1:3 with lines linecolor rgb "#0060c0" title "TRI", \
     "" using 1:4 with lines linecolor rgb "#c00000" title "SQ"
