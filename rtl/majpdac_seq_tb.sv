// Self-checking testbench of majpdac_seq
`timescale 1ps / 1ps

module majpdac_seq_tb;

    localparam int PERIOD = 2000;
    localparam int BIAS_EDGE = 3;
    localparam int DRIVE_EDGE = 5;
    localparam int OUT_EDGE = 7;
    localparam int READY_EDGE = 19;
    localparam int BIAS_LIMIT = 6000;
    localparam int DRIVE_LIMIT = 10000;
    localparam int OUT_LIMIT = 14000;
    localparam int READY_LIMIT = 38000;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic pd;
    logic reset_seen = 1'b0;
    wire  en_bias, en_drive, en_out, pd_keep, ready;

    int check_failures = 0;
    int reset_unknowns = 0;
    int edges_since_release;
    time release_time;
    time rise_time [4];
    int rise_edge [4];

    majpdac_seq dut (
        .clk(clk),
        .pd(pd),
        .en_bias(en_bias),
        .en_drive(en_drive),
        .en_out(en_out),
        .pd_keep(pd_keep),
        .ready(ready)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk; else clk = 1'b0;

    // unknown outputs after the first reset
    always @(clk or pd) begin
        #1;
        if (reset_seen && ^{en_bias, en_drive, en_out, pd_keep, ready} === 1'bx) begin
            reset_unknowns++;
            if (reset_unknowns <= 10)
                $display("unknown output at %0t ps: %b", $time,
                         {en_bias, en_drive, en_out, pd_keep, ready});
        end
    end

    // pd_keep tracks en_bias
    always @(negedge clk) begin
        if (reset_seen && pd_keep !== ~en_bias) begin
            check_failures++;
            $display("FAIL pd_keep equals en_bias at %0t ps", $time);
        end
    end

    // edge count and rise times after a release
    always @(posedge clk) if (!pd) edges_since_release++;

    always @(posedge en_bias) note_rise(0);
    always @(posedge en_drive) note_rise(1);
    always @(posedge en_out) note_rise(2);
    always @(posedge ready) note_rise(3);

    task automatic note_rise(input int index);
        if (!pd) begin
            rise_time[index] = $time - release_time;
            rise_edge[index] = edges_since_release;
        end
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            check_failures++;
            $display("FAIL %s at %0t ps", message, $time);
        end
    endtask

    // Release pd at the given offset after a rising edge and follow one wake-up.
    task automatic wake(input int offset);
        @(posedge clk);
        #(offset);
        for (int i = 0; i < 4; i++) begin
            rise_time[i] = -1;
            rise_edge[i] = -1;
        end
        edges_since_release = 0;
        release_time = $time;
        pd = 1'b0;
        repeat (READY_EDGE + 6) @(posedge clk);
        #100;

        check(rise_edge[0] == BIAS_EDGE, $sformatf("en_bias on edge %0d", rise_edge[0]));
        check(rise_edge[1] == DRIVE_EDGE, $sformatf("en_drive on edge %0d", rise_edge[1]));
        check(rise_edge[2] == OUT_EDGE, $sformatf("en_out on edge %0d", rise_edge[2]));
        check(rise_edge[3] == READY_EDGE, $sformatf("ready on edge %0d", rise_edge[3]));
        check(rise_time[0] > 0 && rise_time[0] <= BIAS_LIMIT, "en_bias time");
        check(rise_time[1] > rise_time[0] && rise_time[1] <= DRIVE_LIMIT, "en_drive time");
        check(rise_time[2] > rise_time[1] && rise_time[2] <= OUT_LIMIT, "en_out time");
        check(rise_time[3] > rise_time[2] && rise_time[3] <= READY_LIMIT, "ready time");
        check({en_bias, en_drive, en_out, pd_keep, ready} === 5'b11101, "awake state");
        $display("release at +%0d ps: en_bias %0t, en_drive %0t, en_out %0t, ready %0t ps",
                 offset, rise_time[0], rise_time[1], rise_time[2], rise_time[3]);
    endtask

    // Raise pd with the clock stopped, so only the asynchronous path can act.
    task automatic sleep_without_clock();
        clock_on = 1'b0;
        #(3 * PERIOD);
        pd = 1'b1;
        #50;
        check({en_bias, en_drive, en_out, ready} === 4'b0000, "enables low without a clock");
        check(pd_keep === 1'b1, "pd_keep high without a clock");
        #(3 * PERIOD);
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        check({en_bias, en_drive, en_out, pd_keep, ready} === 5'b00010, "asleep with clock");
    endtask

    // Load a random state with pd low and check that the awake state is reached and held.
    task automatic random_start(input int seed_value);
        int seed = seed_value;
        @(negedge clk);
        #10;
        dut.sync_first = 1'($random(seed));
        dut.sync_run = 1'($random(seed));
        dut.count = 5'($random(seed));
        dut.en_bias = 1'($random(seed));
        dut.en_drive = 1'($random(seed));
        dut.en_out = 1'($random(seed));
        dut.ready = 1'($random(seed));
        repeat (READY_EDGE + 4) @(posedge clk);
        #100;
        check({en_bias, en_drive, en_out, pd_keep, ready} === 5'b11101,
              $sformatf("awake from random state %0d", seed_value));
        repeat (40) @(posedge clk);
        #100;
        check({en_bias, en_drive, en_out, pd_keep, ready} === 5'b11101,
              $sformatf("stays awake from random state %0d", seed_value));
    endtask

    initial begin
        #1;
        pd = 1'b1;
        #(PERIOD / 4);
        reset_seen = 1'b1;
        check({en_bias, en_drive, en_out, pd_keep, ready} === 5'b00010, "reset state");
        clock_on = 1'b1;
        repeat (5) @(posedge clk);

        // release just after an edge, the worst case
        wake(50);
        sleep_without_clock();

        // second wake-up, released just before an edge
        wake(PERIOD - 50);
        sleep_without_clock();

        // random power-up states with pd low
        pd = 1'b0;
        repeat (2) @(posedge clk);
        for (int seed = 1; seed <= 8; seed++) random_start(seed);

        pd = 1'b1;
        #50;
        check({en_bias, en_drive, en_out, pd_keep, ready} === 5'b00010, "final power-down");

        $display("check_failures = %0d", check_failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

    initial begin
        #(2_000_000);
        $fatal(1, "testbench timed out");
    end

endmodule
