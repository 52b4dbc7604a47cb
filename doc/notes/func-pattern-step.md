# func pattern too close between frames

The first func pattern only made each sample differ from the one N slots before it. At N=2 a
path that played the next frame's sample then read as 0.93 LSB of error in the measurement test,
because those two samples were one code apart, and the function limit is 1 LSB. The pattern
generator now keeps every sample at least 8 codes from the sample N slots before it, for N = 2,
3 and 4, cyclically, with a seed that meets this for all 96 samples.
