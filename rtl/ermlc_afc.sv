// ermlc band selection

module ermlc_afc #(
    parameter int SETTLE_CYCLES = 16,   // per trial, after the bank code changes
    parameter int WINDOW_CYCLES = 64,   // 2 us of clk_ref at 32 MHz
    parameter int TIMEOUT_CYCLES = 8,   // for the window's closing to come back
    parameter int OFFSET = 27           // quarter counts taken off the channel's target
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       auto,
    input  logic       start,
    input  logic [5:0] channel,
    input  logic [2:0] code_in,
    input  logic       fdiv,
    output logic [2:0] code,
    output logic       pre_en,
    output logic       hold,
    output logic       busy,
    output logic       done,
    output logic       error
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, CLOSE} state_t;

    state_t     state;
    logic [6:0] timer;
    logic [2:0] trial;
    logic [2:0] result;
    logic [1:0] bit_index;
    logic [11:0] target;
    logic       start_q;
    logic       window;
    logic       opened;
    logic       ack_1, ack_2;

    // fdiv domain
    // rst_n releases while pre_en is low and the prescaler holds fdiv still, so the release
    // needs no synchroniser of its own here.
    logic       win_1, win_2, win_3;
    logic [9:0] count;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            win_1 <= 1'b0;
            win_2 <= 1'b0;
            win_3 <= 1'b0;
            count <= '0;
        end else begin
            win_1 <= window;
            win_2 <= win_1;
            win_3 <= win_2;
            if (win_2 && !win_3)
                count <= 10'd1;
            else if (win_2)
                count <= count + 10'd1;
        end
    end

    // window state back into the reference domain
    // win_3 falls one fdiv edge after the count's last change, so the count has held still
    // for at least two clk_ref periods when ack_2 falls.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ack_1 <= 1'b0;
            ack_2 <= 1'b0;
        end else begin
            ack_1 <= win_3;
            ack_2 <= ack_1;
        end
    end

    // trial decision
    logic [11:0] quarters;
    logic        keep;
    logic        go;
    logic        last;

    assign quarters = {count, 2'b00};
    assign keep = quarters >= target;
    assign go = start && !start_q && auto;
    assign last = bit_index == 2'd0;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            trial <= 3'b100;
            result <= 3'b100;
            bit_index <= 2'd2;
            target <= '0;
            start_q <= 1'b0;
            window <= 1'b0;
            opened <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            error <= 1'b0;
        end else begin
            start_q <= start;

            if (state != IDLE && !auto) begin
                // auto fell: give up, keep the previous result
                state <= IDLE;
                window <= 1'b0;
                busy <= 1'b0;
                error <= 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        if (go) begin
                            state <= SETTLE;
                            timer <= '0;
                            trial <= 3'b100;
                            bit_index <= 2'd2;
                            target <= 12'd1201 + {6'd0, channel} - 12'(OFFSET);
                            busy <= 1'b1;
                            done <= 1'b0;
                            error <= 1'b0;
                        end
                    end

                    SETTLE: begin
                        timer <= timer + 7'd1;
                        if (timer == 7'(SETTLE_CYCLES - 1) && ack_2) begin
                            // the last window is still open in the fdiv domain: fdiv stopped
                            state <= IDLE;
                            busy <= 1'b0;
                            error <= 1'b1;
                        end else if (timer == 7'(SETTLE_CYCLES - 1)) begin
                            state <= COUNT;
                            timer <= '0;
                            window <= 1'b1;
                            opened <= 1'b0;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 7'd1;
                        if (ack_2)
                            opened <= 1'b1;
                        if (timer == 7'(WINDOW_CYCLES - 1)) begin
                            state <= CLOSE;
                            timer <= '0;
                            window <= 1'b0;
                        end
                    end

                    CLOSE: begin
                        timer <= timer + 7'd1;
                        if (!opened || timer == 7'(TIMEOUT_CYCLES - 1)) begin
                            // the opening never came back, or the closing did not: fdiv stopped
                            state <= IDLE;
                            busy <= 1'b0;
                            error <= 1'b1;
                        end else if (!ack_2) begin
                            timer <= '0;
                            if (last) begin
                                state <= IDLE;
                                result <= keep ? trial : trial & ~(3'b001 << bit_index);
                                busy <= 1'b0;
                                done <= 1'b1;
                            end else begin
                                state <= SETTLE;
                                trial <= (keep ? trial : trial & ~(3'b001 << bit_index))
                                         | (3'b001 << (bit_index - 2'd1));
                                bit_index <= bit_index - 2'd1;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign pre_en = busy;
    assign hold = busy;
    assign code = !auto ? code_in : busy ? trial : result;

endmodule
