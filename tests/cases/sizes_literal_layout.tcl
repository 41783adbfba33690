wake::begin mirror_row
wake::mirror_row -device nfet_01v8 -w 1 -l 4 -reference 1 -ratios {11 1} \
    -gate sink_gate -drains {sink replica_sink} -source vss -bulk vss
