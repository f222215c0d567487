# Model: lock point off its own interpolation

The loop bench fits the model at N = 32 from one detector run and starts it 10 ps from its lock point to find how long the transistor run must last. At fast the model never came within 0.3 ps of that lock point in 100 reference periods, and the bench stopped in the sign-off run. The model's lock point was the zero of a straight line between the two measured samples on either side of it, while the loop runs on a monotone cubic through all 24 samples. Near lock at fast the transfer bends, and the two zeros were about 0.002 of a cycle apart, 0.3 ps at 8 GHz, which the model settled onto and then read as a standing error. The model bench interpolates between its runs at N = 24 and 32 on a 256-point grid, so its lock point fell close to the cubic's zero and hid the fault there.

The lock point is now the zero of the same interpolation, found on 4,096 points of the period. Fitted again from the same runs, the model at fast N = 32 settles within 0.3 ps in 60 periods, with one detector run or two, and the model bench's rows move by less than 0.1 MHz and 0.1°.

    python3 -m censa.loop_bench --corner fast --dir build/runs/loop/fast
