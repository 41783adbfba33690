# segments long enough for a small bank between the array's two rows of tracks
wake::resistor_array -width 0.35 -length 40 -segments 8 -first first -last last -bulk vss
