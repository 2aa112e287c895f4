* penrill top: analog core and sequencer
.include penrill_core.sp
.include penrill_seq.sp

.subckt penrill vdd vss vddio ref pin clk rst_n en high_range code0 code1 code2 code3 code4 ready
xseq clk rst_n en high_range code0 code1 code2 code3 code4 on0 on1 on2 on3 on4 cas_en low_range settle idle ready vdd vss penrill_seq
xcore vdd vss vddio ref pin on0 on1 on2 on3 on4 cas_en low_range settle idle penrill_core
.ends penrill
