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
    localparam int SEEDS = 32;
    localparam int POWER_UP_EDGES = 120;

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
    logic [10:0] power_up_state;
    int power_up_seed;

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

    // The first draw after seeding stays close to the seed and the low bits of
    // consecutive draws repeat with a short period. We drop the first draw and
    // take each register bit from the top bit of its own draw.
    task automatic load_random_state(input int seed_value);
        power_up_seed = seed_value;
        void'($urandom(power_up_seed));
        for (int bit_index = 0; bit_index < 11; bit_index++)
            power_up_state[bit_index] = 1'($urandom(power_up_seed) >> 31);
        {dut.sync_first, dut.sync_run, dut.count,
         dut.en_bias, dut.en_drive, dut.en_out, dut.ready} = power_up_state;
    endtask

    function automatic string state_text();
        return $sformatf({"sync_first %b sync_run %b count %0d ",
                          "en_bias %b en_drive %b en_out %b ready %b"},
                         power_up_state[10], power_up_state[9], power_up_state[8:4],
                         power_up_state[3], power_up_state[2], power_up_state[1],
                         power_up_state[0]);
    endfunction

    // An enable may rise only while every enable ahead of it is high on both sides of the edge.
    function automatic int order_faults(input logic [3:0] previous, input logic [3:0] present);
        int faults = 0;
        for (int k = 1; k < 4; k++) begin
            logic [3:0] ahead = 4'((1 << k) - 1);
            if (present[k] && !previous[k]
                    && ((previous & ahead) != ahead || (present & ahead) != ahead))
                faults++;
        end
        return faults;
    endfunction

    // Supply up with pd high, then a release at a seeded offset into the clock period.
    // The load is followed by a pd edge because the simulated clear acts on the
    // edge only, where the flip-flops' clear acts on the level.
    task automatic power_up_asleep(input int seed_value);
        int offset;
        clock_on = 1'b0;
        pd = 1'b0;
        #(2 * PERIOD);
        load_random_state(seed_value);
        offset = 50 + $urandom(power_up_seed) % (PERIOD - 100);
        #10;
        pd = 1'b1;
        #50;
        check({en_bias, en_drive, en_out, pd_keep, ready} === 5'b00010,
              $sformatf("cleared from seed %0d", seed_value));
        clock_on = 1'b1;
        repeat (4) @(posedge clk);
        $display("power-up with pd high, seed %0d, %s", seed_value, state_text());
        wake(offset);
    endtask

    // Supply up with pd already low, so no clear ever reaches the registers.
    task automatic power_up_awake(input int seed_value);
        logic [3:0] previous, present;
        int awake_edge = -1;
        int faults = 0;
        int drops = 0;
        clock_on = 1'b0;
        pd = 1'b0;
        #(2 * PERIOD);
        load_random_state(seed_value);
        #10;
        clock_on = 1'b1;
        for (int edge_number = 1; edge_number <= POWER_UP_EDGES; edge_number++) begin
            previous = {ready, en_out, en_drive, en_bias};
            @(posedge clk);
            #100;
            present = {ready, en_out, en_drive, en_bias};
            faults += order_faults(previous, present);
            if ({en_bias, en_drive, en_out, pd_keep, ready} === 5'b11101) begin
                if (awake_edge < 0)
                    awake_edge = edge_number;
            end else if (awake_edge >= 0) begin
                drops++;
            end
        end
        check(faults == 0, $sformatf("enables out of order from seed %0d", seed_value));
        check(awake_edge > 0 && awake_edge <= READY_EDGE,
              $sformatf("awake on edge %0d from seed %0d", awake_edge, seed_value));
        check(drops == 0, $sformatf("awake state lost on %0d edges from seed %0d", drops,
                                    seed_value));
        $display({"power-up with pd low, seed %0d, %s: awake on edge %0d, ",
                  "%0d rises out of order, %0d edges lost"},
                 seed_value, state_text(), awake_edge, faults, drops);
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

        // random power-up states
        for (int seed = 1; seed <= SEEDS; seed++) power_up_asleep(seed);
        for (int seed = 1; seed <= SEEDS; seed++) power_up_awake(seed);

        pd = 1'b1;
        #50;
        check({en_bias, en_drive, en_out, pd_keep, ready} === 5'b00010, "final power-down");

        $display("check_failures = %0d", check_failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

    initial begin
        #(40_000_000);
        $fatal(1, "testbench timed out");
    end

endmodule
