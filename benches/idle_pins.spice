* REGISTER IN RESET
vsclk nsclk 0 0
vsdi nsdi 0 0
vsload nsload 0 0
vrst nrst 0 0
