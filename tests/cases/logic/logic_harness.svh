// loop logic under test, clock and register port

// Set LOGIC_START to 'x before the include to power up with unknown inputs
`ifndef LOGIC_START
`define LOGIC_START '0
`endif

// Set LOGIC_VALUE to "0x%04h" before the include for hex check lines
`ifndef LOGIC_VALUE
`define LOGIC_VALUE "%0d"
`endif

    logic        clk = 1'b0;
    logic        rst_n = `LOGIC_START;
    logic [3:0]  reg_addr = `LOGIC_START;
    logic [15:0] reg_wdata = `LOGIC_START;
    logic        reg_we = `LOGIC_START;
    logic [4:0]  coarse;
    logic [8:0]  fine;
    logic [1:0]  dither;
    logic        tdc_swap;
    logic [5:0]  dcc_code;
    logic        dcc_swap, bias_en, dco_en, div_en, buf_en, lock, lol, cal_fail;
    logic [15:0] reg_rdata;

    txclock_logic dut (.clk, .rst_n, .tdc_q, .div_state, .dcc_out, .coarse, .fine, .dither, .tdc_swap,
                       .dcc_code, .dcc_swap, .bias_en, .dco_en, .div_en, .buf_en, .lock, .lol,
                       .cal_fail, .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

    always #6.4 clk = !clk;

    int checks = 0;

    task automatic check(string name, int got, int want);
        checks++;
        if (got === want)
            $display("PASS %s = %s", name, $sformatf(`LOGIC_VALUE, got));
        else
            $display("FAIL %s = %s, want %s", name, $sformatf(`LOGIC_VALUE, got),
                     $sformatf(`LOGIC_VALUE, want));
    endtask

    task automatic check_range(string name, int got, int low, int high);
        checks++;
        if (got >= low && got <= high)
            $display("PASS %s = %0d", name, got);
        else
            $display("FAIL %s = %0d, want %0d..%0d", name, got, low, high);
    endtask

    // Write one register over two clocks
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

`undef LOGIC_START
`undef LOGIC_VALUE
