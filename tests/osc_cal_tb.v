// Testbench of the trim calibration against a tabled oscillator
`timescale 1ps/1fs

module osc_cal_tb;
    parameter integer REF_PERIOD_PS = 125000;
    parameter integer WAIT_START = 16;
    parameter integer WAIT_STEP = 8;
    parameter integer SHORT_CYCLES = 13;
    parameter integer LONG_CYCLES = 50;
    parameter integer SHORT_TARGET = 104;
    parameter integer LONG_TARGET = 400;

    reg ref_clk = 1'b0;
    reg rst_n = 1'b0;
    reg en = 1'b0;
    reg clk = 1'b0;
    reg running = 1'b0;
    wire [4:0] trim;
    wire done;
    wire [15:0] count;

    osc_cal #(.WAIT_START(WAIT_START), .WAIT_STEP(WAIT_STEP), .SHORT_CYCLES(SHORT_CYCLES),
              .LONG_CYCLES(LONG_CYCLES), .SHORT_TARGET(SHORT_TARGET), .LONG_TARGET(LONG_TARGET))
        dut (.ref_clk(ref_clk), .rst_n(rst_n), .en(en), .clk(clk), .trim(trim), .done(done), .count(count));

    real freq_mhz [0:31];
    real half_ps;
    real ref_phase_ps, clk_delay_ps, drop_ps, back_ps, limit_ps, en_ps, done_us;
    integer slip_code_a, slip_sense_a, slip_code_b, slip_sense_b;
    integer slipped_a, slipped_b;
    integer code, file, read, windows;
    reg [8*256-1:0] table_path;

    // oscillator table: one frequency in MHz a line, code 0 first
    initial begin
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("ERROR: no +table= given");
            $finish;
        end
        file = $fopen(table_path, "r");
        if (file == 0) begin
            $display("ERROR: cannot open table %0s", table_path);
            $finish;
        end
        for (code = 0; code < 32; code = code + 1) begin
            read = $fscanf(file, "%f\n", freq_mhz[code]);
            if (read != 1 || !(freq_mhz[code] > 0.0)) begin
                $display("ERROR: table %0s line %0d holds no positive frequency", table_path, code + 1);
                $finish;
            end
        end
        $fclose(file);
    end

    // stimulus settings
    initial begin
        if (!$value$plusargs("ref_phase_ps=%f", ref_phase_ps)) ref_phase_ps = 0.0;
        if (!$value$plusargs("clk_delay_ps=%f", clk_delay_ps)) clk_delay_ps = 1000000.0;
        if (!$value$plusargs("drop_ps=%f", drop_ps)) drop_ps = -1.0;
        if (!$value$plusargs("back_ps=%f", back_ps)) back_ps = -1.0;
        if (!$value$plusargs("limit_ps=%f", limit_ps)) limit_ps = 2.0e8;
        if (!$value$plusargs("slip_code_a=%d", slip_code_a)) slip_code_a = -1;
        if (!$value$plusargs("slip_sense_a=%d", slip_sense_a)) slip_sense_a = 0;
        if (!$value$plusargs("slip_code_b=%d", slip_code_b)) slip_code_b = -1;
        if (!$value$plusargs("slip_sense_b=%d", slip_sense_b)) slip_sense_b = 0;
        slipped_a = 0;
        slipped_b = 0;
        windows = 0;
    end

    // reference clock
    initial begin
        #(ref_phase_ps + 1.0);
        forever #(REF_PERIOD_PS / 2.0) ref_clk = ~ref_clk;
    end

    // enable, and an optional drop and return of EN
    initial begin
        #(ref_phase_ps + 3.0 * REF_PERIOD_PS);
        rst_n = 1'b1;
        #(REF_PERIOD_PS);
        en = 1'b1;
        en_ps = $realtime;
        if (drop_ps > 0.0) begin
            #(drop_ps);
            en = 1'b0;
            #(back_ps);
            en = 1'b1;
            en_ps = $realtime;
        end
    end

    // the oscillator runs CLK_DELAY after EN rises and stops while EN is low
    always @(posedge en) begin
        #(clk_delay_ps);
        if (en) running = 1'b1;
    end
    always @(negedge en) running = 1'b0;

    // halfway through a long window
    wire inside_long = dut.long_window && dut.window && dut.state == 3'd3 && dut.timer < LONG_CYCLES / 2;

    // move the phase by half a period: a doubled half period drops an edge, two halved ones add one
    task slide(input integer sense);
        begin
            if (sense < 0)
                half_ps = 2.0 * half_ps;
            else if (sense > 0) begin
                #(half_ps / 2.0) clk = ~clk;
                half_ps = half_ps / 2.0;
            end
            $display("SLIP code=%0d sense=%0d at %0t", trim, sense, $time);
        end
    endtask

    // each half period follows the code at its start
    always begin
        if (!running) begin
            clk = 1'b0;
            @(posedge running);
        end
        half_ps = 1.0e6 / (2.0 * freq_mhz[trim]);
        if (!slipped_a && slip_code_a == trim && inside_long) begin
            slipped_a = 1;
            slide(slip_sense_a);
        end
        if (!slipped_b && slip_code_b == trim && inside_long) begin
            slipped_b = 1;
            slide(slip_sense_b);
        end
        #(half_ps) if (running) clk = ~clk;
    end

    // report every measured window
    always @(posedge ref_clk) begin
        if (dut.state == 3'd5 && dut.ack_sync[1]) begin
            windows = windows + 1;
            $display("WINDOW code=%0d long=%0d count=%0d", trim, dut.long_window, dut.hold);
        end
    end

    // EN low must clear DONE
    always @(posedge ref_clk) begin
        if (!en && done && !dut.enable_sync[1] && !dut.enable_sync[0]) begin
            $display("ERROR: DONE stays high while EN is low");
            $finish;
        end
    end

    initial begin
        #(limit_ps);
        $display("ERROR: no result within %0.0f ps", limit_ps);
        $finish;
    end

    always @(posedge done) begin
        done_us = ($realtime - en_ps) / 1.0e6;
        #(4.0 * REF_PERIOD_PS);
        if (done && en)
            $display("RESULT trim=%0d count=%0d windows=%0d done_us=%0.3f", trim, count, windows, done_us);
        else
            $display("ERROR: DONE fell without EN falling");
        $finish;
    end
endmodule
