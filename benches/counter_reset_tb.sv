`timescale 1ps / 1ps

module counter_reset_tb;

    localparam longint CLOCK = 20_000;          // ps, 50 MHz
    localparam int PERIODS = 50;
    localparam int WIDTH = 20;
    localparam longint FULL = (64'd1 << WIDTH) - 1;
    localparam longint TRI_PERIOD = 2_345_679;  // ps, short to keep the run brief
    localparam int MAX_FALLS = 400;
    localparam int SHOWN = 40;                  // failure messages printed

    // Every input and every flop starts unknown.
    logic             clk;
    logic             rst_n;
    logic             pwm;
    logic             tri_dir;
    logic [WIDTH-1:0] on_count;
    logic [WIDTH-1:0] total_count;
    logic             valid;
    logic             overflow;

    homir_counter dut (
        .clk(clk), .rst_n(rst_n), .pwm(pwm), .tri_dir(tri_dir),
        .on_count(on_count), .total_count(total_count), .valid(valid), .overflow(overflow)
    );

    // CLOCK
    // Toggles on a fixed 10 ns grid while enabled and holds its level while stopped.
    bit clock_on = 0;
    int edges = 0;

    always begin
        #(CLOCK / 2);
        if (clock_on) clk = ~clk;
    end

    always @(posedge clk) edges++;

    // RESULTS
    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int samples = 0;
    int held_errors = 0;
    bit watching = 0;                          // sample at every clock
    bit armed = 0;                             // sample on every output change

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN) $display("FAIL at %0.3f us: %s", $realtime / 1e6, what);
        end
    endtask

    task automatic sample_outputs;
        logic [2*WIDTH+1:0] bits;
        bits = {valid, overflow, on_count, total_count};
        samples++;
        if (^bits === 1'bx) begin
            for (int i = 0; i < 2 * WIDTH + 2; i++)
                if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknowns++;
            if (unknowns <= SHOWN)
                $display("unknown at %0.3f us: valid %b overflow %b on_count %b total_count %b",
                         $realtime / 1e6, valid, overflow, on_count, total_count);
        end
    endtask

    task automatic expect_zero(input string what);
        sample_outputs;
        check({valid, overflow, on_count, total_count} === '0, what);
    endtask

    task automatic toggle_in_reset(input longint step);
        repeat (5) begin
            #step tri_dir = ~tri_dir;
            expect_zero("outputs clear in reset, clock stopped and inputs toggling");
        end
        tri_dir = 1'b1;
    endtask

    // Outputs are sampled at every clock except through the long overflow window, where an
    // unknown can only appear with a change, so sampling on changes covers it.
    always @(negedge clk) if (watching) begin
        sample_outputs;
        if (rst_n === 1'b0 && {valid, overflow, on_count, total_count} !== '0) held_errors++;
    end

    always @(valid or overflow or on_count or total_count) if (armed) sample_outputs;

    // READINGS
    int rises = 0;
    int rise_edge = 0;                          // rising clock edges up to the last valid rise

    always @(posedge valid) begin
        rises++;
        rise_edge = edges;
    end

    // Polls a picosecond after each rising edge, so a found pulse is 1 ps old.
    task automatic wait_valid(input int limit);
        for (int i = 0; i < limit && valid !== 1'b1; i++) begin
            @(posedge clk);
            #1;
        end
    endtask

    // STIMULUS
    int tri_falls = 0;
    int fall_edge [0:MAX_FALLS];                // rising clock edges before each TRI fall

    task automatic fall_now;
        tri_dir = 1'b0;
        fall_edge[tri_falls] = edges;
        tri_falls++;
    endtask

    // Periods from a fall now, ending on one more fall with TRI left low.
    task automatic triangle(input int count);
        for (int i = 0; i < count; i++) begin
            fall_now;
            #(TRI_PERIOD / 2) tri_dir = 1'b1;
            #(TRI_PERIOD - TRI_PERIOD / 2);
        end
        fall_now;
    endtask

    initial begin
        // RESET WITH THE CLOCK STOPPED
        #20_000 clk = 1'b0;
        #11_416 rst_n = 1'b0;
        #1 expect_zero("outputs clear at once, clock stopped and inputs unknown");
        watching = 1;
        armed = 1;

        #100_003 tri_dir = 1'b0;
        fork
            forever begin
                pwm = 1'b1;
                #611_111 pwm = 1'b0;
                #1_033_333;
            end
        join_none
        toggle_in_reset(97_001);

        // FIRST RELEASE
        // The release passes two flops, so the synchronizers take their first sample on the third
        // rising edge after it. A TRI fall before that edge is never seen, and the window opens
        // at the next one.
        clock_on = 1;
        repeat (8) @(posedge clk);
        #7_123 rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        #7_001 triangle(PERIODS + 1);
        wait_valid(5);
        check(rises == 1 && rise_edge == fall_edge[PERIODS + 1] + 3,
              $sformatf("first reading at %0d edges from fall %0d, expected 3", rise_edge - fall_edge[PERIODS + 1],
                        PERIODS + 1));
        check(valid === 1'b1 && on_count > 0 && total_count > 0, "first reading non-zero");

        // RESET DURING VALID
        #3_699 rst_n = 1'b0;
        #1 expect_zero("outputs clear at once, reset during valid");
        #16_298 expect_zero("outputs still clear 1 ps before the next edge");
        tri_dir = 1'b1;

        // SECOND RELEASE
        // A fall just after the third edge after release opens the window.
        repeat (3) @(posedge clk);
        #4_321 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #3_333 triangle(PERIODS);
        wait_valid(5);
        check(rises == 2 && rise_edge == fall_edge[2 * PERIODS + 2] + 3,
              $sformatf("second reading at %0d edges from fall %0d, expected 3",
                        rise_edge - fall_edge[2 * PERIODS + 2], 2 * PERIODS + 2));

        // OVERFLOW
        // TRI stays low, so the window opened at the last fall saturates after 2^20-1 clocks.
        repeat (2000) @(posedge clk);
        watching = 0;
        #((FULL - 2100) * CLOCK);
        watching = 1;
        wait_valid(200);
        check(rises == 3 && rise_edge == fall_edge[2 * PERIODS + 2] + FULL + 3,
              $sformatf("overflow reading at %0d edges from the last fall, expected %0d",
                        rise_edge - fall_edge[2 * PERIODS + 2], FULL + 3));
        check(valid === 1'b1 && overflow === 1'b1 && total_count === FULL[WIDTH-1:0] && on_count > 0,
              "overflow reading with the flag set and total_count full");

        // RESET WITH THE CLOCK STOPPED HIGH DURING VALID
        #5_299 clock_on = 0;
        #2_471 rst_n = 1'b0;
        #1 expect_zero("outputs clear at once, clock stopped during an overflow reading");
        toggle_in_reset(100_003);

        // THIRD RELEASE
        clock_on = 1;
        repeat (6) @(posedge clk);
        #6_789 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #5_555 triangle(PERIODS + 5);
        check(rises == 4 && rise_edge == fall_edge[2 * PERIODS + 3 + PERIODS] + 3,
              $sformatf("reading after the third release at %0d edges from fall %0d, expected 3",
                        rise_edge - fall_edge[2 * PERIODS + 3 + PERIODS], 2 * PERIODS + 3 + PERIODS));
        repeat (20) @(posedge clk);

        check(held_errors == 0, $sformatf("outputs clear at every clock in reset, %0d clocks not", held_errors));
        $display("samples = %0d", samples);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
