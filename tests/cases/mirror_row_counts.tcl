wake::mirror_row -device nfet_01v8 -w 1 -l 1 -reference 0 -counts {4 7 7} \
    -gate bank_gate -drains {top sum gate} -source vss -bulk vss
