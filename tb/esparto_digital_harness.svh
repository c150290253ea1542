    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [26:0] fcw;
    logic [3:0]  reg_addr = 4'h6;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic        window;
    logic [1:0]  p, s;
    logic [3:0]  bank;
    logic        hold;
    logic        bypass;
    logic [3:0]  icp;
    logic        lock;
    logic        fault;

    bit ref_running = 1'b1;

    esparto_digital dut (
        .ref_clk(ref_clk),
        .div_clk(div_clk),
        .rst_n(rst_n),
        .enable(enable),
        .fcw(fcw),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .window(window),
        .p(p),
        .s(s),
        .bank(bank),
        .hold(hold),
        .bypass(bypass),
        .icp(icp),
        .lock(lock),
        .fault(fault)
    );

    // reference, held low while a case stops it
    always begin
        if (ref_running) begin
            ref_clk = 1'b1;
            #(REF_HALF_NS) ref_clk = 1'b0;
        end
        #(REF_HALF_NS);
    end
