// ermlc band selection reset test
`timescale 1ns/1fs

module afc_reset_tb;

    localparam real REF_HALF_NS = 15.625;
    localparam int CYCLES = 2000;
    localparam int SECOND_RESET = 1000;
    localparam int SEED = 2402;
    localparam int REPORT_LIMIT = 10;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       auto = 1'b0;
    logic       start = 1'b0;
    logic [5:0] channel = '0;
    logic [2:0] code_in = '0;
    logic       fdiv = 1'b0;
    wire  [2:0] code;
    wire        pre_en, hold, busy, done, error;

    ermlc_afc dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .auto(auto), .start(start), .channel(channel),
        .code_in(code_in), .fdiv(fdiv), .code(code), .pre_en(pre_en), .hold(hold),
        .busy(busy), .done(done), .error(error)
    );

    always #(REF_HALF_NS) clk_ref = ~clk_ref;

    // prescaler with random stalls
    int seed = SEED;
    bit tank_on = 1'b1;

    always begin
        wait (pre_en === 1'b1 && tank_on);
        while (pre_en === 1'b1 && tank_on) begin
            #(2.9 + $dist_uniform(seed, 0, 1600) / 1000.0);
            fdiv = ~fdiv;
        end
    end

    // samples after every clk_ref edge
    bit checking = 1'b0;
    int samples = 0;
    int unknown_bits = 0;
    int unknown_samples = 0;
    int calibrations = 0;
    int completed = 0;
    int errors = 0;

    always @(clk_ref) begin
        #1;
        if (checking) begin
            logic [7:0] outputs;
            outputs = {code, pre_en, hold, busy, done, error};
            samples++;
            if ($isunknown(outputs)) begin
                unknown_samples++;
                for (int index = 0; index < 8; index++)
                    if ($isunknown(outputs[index]))
                        unknown_bits++;
                if (unknown_samples <= REPORT_LIMIT)
                    $display("unknown output at %.3f ns: code %b pre_en %b hold %b busy %b done %b error %b",
                             $realtime, code, pre_en, hold, busy, done, error);
            end
        end
    end

    always @(posedge busy) calibrations++;
    always @(posedge done) completed++;
    always @(posedge error) errors++;

    initial begin
        // known inputs, then an explicit reset edge
        #5 rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        checking = 1'b1;
        $display("reset test: reset released at %.3f ns, seed %0d", $realtime, SEED);

        // Inputs change at falling edges only, so every input meets the logic's setup.
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk_ref);
            if ($dist_uniform(seed, 0, 299) == 0)
                auto = ~auto;
            if ($dist_uniform(seed, 0, 7) == 0)
                start = ~start;
            if ($dist_uniform(seed, 0, 15) == 0)
                channel = 6'($dist_uniform(seed, 0, 63));
            if ($dist_uniform(seed, 0, 7) == 0)
                code_in = 3'($dist_uniform(seed, 0, 7));
            if ($dist_uniform(seed, 0, 199) == 0)
                tank_on = ~tank_on;
            if (cycle == SECOND_RESET) begin
                rst_n = 1'b0;
                $display("reset test: reset asserted again at %.3f ns", $realtime);
            end
            if (cycle == SECOND_RESET + 3)
                rst_n = 1'b1;
            if (cycle % 500 == 499)
                $display("reset test: %0d cycles, %0d samples, %0d unknown", cycle + 1,
                         samples, unknown_samples);
        end

        $display("reset test: %0d calibrations started, %0d done, %0d ended in error",
                 calibrations, completed, errors);
        $display("reset test: %0d samples of 8 output bits, %0d samples with an unknown bit",
                 samples, unknown_samples);
        // figure counts unknown output bits summed over the samples
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
