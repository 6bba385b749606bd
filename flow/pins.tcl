# channel side on the right, chip logic on the left
set_io_pin_constraint -region right:* -pin_names {hit rst_en thr[*] trim[*]}
set_io_pin_constraint -region left:* -pin_names {clk rst_n start done thr_code[*]}
