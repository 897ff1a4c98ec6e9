// Trim calibration of osc32m
`default_nettype none

module osc_cal #(
    parameter integer WAIT_START = 16,
    parameter integer WAIT_STEP = 8,
    parameter integer SHORT_CYCLES = 13,
    parameter integer LONG_CYCLES = 50,
    parameter integer SHORT_TARGET = 104,
    parameter integer LONG_TARGET = 400,
    parameter integer COUNT_BITS = 16,
    parameter integer TIMER_BITS = 20
) (
    input wire ref_clk,
    input wire rst_n,
    input wire en,
    input wire clk,
    output reg [4:0] trim,
    output reg done,
    output reg [COUNT_BITS-1:0] count
);

    localparam [2:0] IDLE = 3'd0, START = 3'd1, SETTLE = 3'd2, OPEN = 3'd3, REQUEST = 3'd4, DECIDE = 3'd5,
                     FINISHED = 3'd6;
    localparam [1:0] SEARCH = 2'd0, CHOSEN = 2'd1, NEIGHBOUR = 2'd2, FURTHER = 2'd3;
    localparam [COUNT_BITS-1:0] SHORT_GOAL = SHORT_TARGET[COUNT_BITS-1:0];
    localparam [COUNT_BITS-1:0] LONG_GOAL = LONG_TARGET[COUNT_BITS-1:0];
    localparam [TIMER_BITS-1:0] LAST_CYCLE = 1;

    // reference domain
    reg [2:0] state;
    reg [1:0] phase;
    reg [TIMER_BITS-1:0] timer;
    reg [2:0] bit_index;
    reg [4:0] kept;
    reg below;
    reg [4:0] best_code;
    reg [COUNT_BITS-1:0] best_count;
    reg [COUNT_BITS-1:0] best_error;
    reg window;
    reg long_window;
    reg request;
    reg [1:0] ack_sync;
    reg [1:0] enable_sync;
    reg [COUNT_BITS-1:0] measured;

    // CLK domain
    reg [1:0] rise_sync;
    reg [1:0] fall_sync;
    reg rise_gate_last;
    reg fall_gate_last;
    reg [COUNT_BITS-1:0] rise_count;
    reg [COUNT_BITS-1:0] fall_count;
    reg [1:0] request_sync;
    reg ack;
    reg [COUNT_BITS-1:0] hold;

    wire [COUNT_BITS-1:0] goal = long_window ? LONG_GOAL : SHORT_GOAL;
    wire [COUNT_BITS-1:0] error = measured >= LONG_GOAL ? measured - LONG_GOAL : LONG_GOAL - measured;
    wire measured_below = measured < LONG_GOAL;
    wire expired = timer <= LAST_CYCLE;

    // count rising edges inside the window as the rising edges see it
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_sync <= 2'b00;
            rise_gate_last <= 1'b0;
            rise_count <= {COUNT_BITS{1'b0}};
        end else begin
            rise_sync <= {rise_sync[0], window};
            rise_gate_last <= rise_sync[1];
            if (rise_sync[1])
                rise_count <= rise_gate_last ? rise_count + 1'b1 : {{COUNT_BITS-1{1'b0}}, 1'b1};
        end
    end

    // count falling edges inside the window as the falling edges see it
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_sync <= 2'b00;
            fall_gate_last <= 1'b0;
            fall_count <= {COUNT_BITS{1'b0}};
        end else begin
            fall_sync <= {fall_sync[0], window};
            fall_gate_last <= fall_sync[1];
            if (fall_sync[1])
                fall_count <= fall_gate_last ? fall_count + 1'b1 : {{COUNT_BITS-1{1'b0}}, 1'b1};
        end
    end

    // hand the sum to the reference domain once both gates have closed
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request_sync <= 2'b00;
            ack <= 1'b0;
            hold <= {COUNT_BITS{1'b0}};
        end else begin
            request_sync <= {request_sync[0], request};
            if (!request_sync[1])
                ack <= 1'b0;
            else if (!ack && rise_sync == 2'b00 && fall_sync == 2'b00) begin
                hold <= rise_count + fall_count;
                ack <= 1'b1;
            end
        end
    end

    // search, final decision and hand-over
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= SEARCH;
            timer <= {TIMER_BITS{1'b0}};
            bit_index <= 3'd4;
            kept <= 5'd0;
            below <= 1'b0;
            best_code <= 5'd16;
            best_count <= {COUNT_BITS{1'b0}};
            best_error <= {COUNT_BITS{1'b1}};
            window <= 1'b0;
            long_window <= 1'b0;
            request <= 1'b0;
            ack_sync <= 2'b00;
            enable_sync <= 2'b00;
            measured <= {COUNT_BITS{1'b0}};
            trim <= 5'd16;
            done <= 1'b0;
            count <= {COUNT_BITS{1'b0}};
        end else if (!enable_sync[1]) begin
            // EN low stops everything, so EN high always starts a whole calibration
            enable_sync <= {enable_sync[0], en};
            state <= IDLE;
            window <= 1'b0;
            request <= 1'b0;
            ack_sync <= 2'b00;
            done <= 1'b0;
            trim <= 5'd16;
        end else begin
            enable_sync <= {enable_sync[0], en};
            ack_sync <= {ack_sync[0], ack};
            // the waiting states leave when the timer reaches its last cycle
            if (!expired)
                timer <= timer - 1'b1;
            case (state)
                IDLE: begin
                    phase <= SEARCH;
                    bit_index <= 3'd4;
                    kept <= 5'd0;
                    best_error <= {COUNT_BITS{1'b1}};
                    timer <= WAIT_START[TIMER_BITS-1:0];
                    state <= START;
                end
                // the start-up wait covers the settling of code 16, so the first window opens at once
                START: begin
                    if (expired) begin
                        trim <= 5'd16;
                        long_window <= 1'b0;
                        window <= 1'b1;
                        timer <= SHORT_CYCLES[TIMER_BITS-1:0];
                        state <= OPEN;
                    end
                end
                // the window also waits for the last count's acknowledge to fall
                SETTLE: begin
                    if (expired && !ack_sync[1]) begin
                        window <= 1'b1;
                        timer <= long_window ? LONG_CYCLES[TIMER_BITS-1:0] : SHORT_CYCLES[TIMER_BITS-1:0];
                        state <= OPEN;
                    end
                end
                // the CLK domain hands the sum over only once both gates have closed
                OPEN: begin
                    if (expired) begin
                        window <= 1'b0;
                        request <= 1'b1;
                        state <= REQUEST;
                    end
                end
                REQUEST: begin
                    if (ack_sync[1]) begin
                        measured <= hold;
                        request <= 1'b0;
                        state <= DECIDE;
                    end
                end
                DECIDE: begin
                    timer <= WAIT_STEP[TIMER_BITS-1:0];
                    state <= SETTLE;
                    case (phase)
                        SEARCH: begin
                            // a count at or under the target means the frequency is low, so the bit stays
                            if (measured <= goal)
                                kept <= trim;
                            if (bit_index == 3'd0) begin
                                trim <= measured <= goal ? trim : kept;
                                long_window <= 1'b1;
                                phase <= CHOSEN;
                            end else begin
                                trim <= (measured <= goal ? trim : kept) | (5'd1 << (bit_index - 1'b1));
                                bit_index <= bit_index - 1'b1;
                            end
                        end
                        CHOSEN: begin
                            best_code <= trim;
                            best_count <= measured;
                            best_error <= error;
                            below <= measured_below;
                            if (error == 0 || (measured_below && trim == 5'd31) || (!measured_below && trim == 5'd0))
                                state <= FINISHED;
                            else begin
                                trim <= measured_below ? trim + 1'b1 : trim - 1'b1;
                                phase <= NEIGHBOUR;
                            end
                        end
                        NEIGHBOUR, FURTHER: begin
                            if (error < best_error) begin
                                best_code <= trim;
                                best_count <= measured;
                                best_error <= error;
                            end
                            // one code further only while the count stays on the same side of the target
                            if (phase == NEIGHBOUR && measured != LONG_GOAL && measured_below == below
                                    && !(below && trim == 5'd31) && !(!below && trim == 5'd0)) begin
                                trim <= below ? trim + 1'b1 : trim - 1'b1;
                                phase <= FURTHER;
                            end else
                                state <= FINISHED;
                        end
                    endcase
                end
                FINISHED: begin
                    trim <= best_code;
                    count <= best_count;
                    done <= 1'b1;
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
