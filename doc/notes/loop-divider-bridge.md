# Loop bench: time step too small at the behavioural divider

The settling run, with the behavioural ring and divider, stopped at about 50.7 ns with "Timestep too small" on the output branch of the behavioural swallow counter's digital-to-analog bridge. The bridge is an ideal ramp source, and it drove the transistor PFD's clk_div gate directly. Trapezoidal integration rang on that branch at a ramp corner. Gear integration passed, and so did trap once a 200 Ohm series resistor was placed after each bridge of the behavioural prescaler and swallow counter, as the behavioural ring already had. The resistors were kept, and the loop runs stay on trap.

    python3 -m censa.loop_bench --corner typical --dir build/runs/loop/typical
