# Servo run

A made-up servo run for `tests/test_model.py`, in the files that the model's servo deck writes (`.txt` here, `.dat` there).
Its loop has a DC gain of 250 and a crossover of 10 kHz, 80 kHz with release, seen through a 30 % doublet at 8 us, a 100 kHz pole and a TIA at 2.4 MHz with a Q of 0.8.
R_s takes 3 % of the light, and the cancel current reads 0.97 of the model's values throughout: -2 nA in darkness, a step of -3 nA at each of the four freezes, and slews of 3 and 30 nA/us after the light steps down.
