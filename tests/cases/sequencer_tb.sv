// ---------------------------------------------------------------------------
// sequencer_tb.sv  the sequencer's preset table, printed for every ring edge
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module sequencer_tb;

    logic clk_ref = 1'b0;
    logic rst_n   = 1'b0;

    // inputs at rest, functions only
    lickstart_sequencer dut (
        .clk_ref (clk_ref), .rst_n (rst_n), .early (1'b0), .ratio (6'd32), .standby (1'b0),
        .recalibrate (1'b0), .manual (1'b0), .manual_coarse ('0), .manual_units ('0), .manual_trim ('0),
        .manual_presets ('0), .prop_acquire (3'd4), .prop_wide (2'd3), .prop_narrow (2'd1),
        .search_start (), .search_done (1'b0), .search_alarm (1'b0), .search_coarse ('0),
        .search_units ('0), .band_units ('0), .narrow (1'b0), .integral ('0), .filter_preset (),
        .filter_enable (), .acquire_skip (), .integ_init (), .lost_phase (1'b0), .lost_frequency (1'b0), .holdover_ref (1'b0),
        .coarse (), .run_ring (), .run_div (), .trim (), .div4_start (), .div678_start (), .clr (),
        .gate_en (), .locked (), .alarm (), .monitor_enable (), .holdover_arm (), .decision (),
        .moving (), .state_code ()
    );

    // One line for each ratio and ring edge (presets_for and the first trial
    // edge of REALIGN and the edge before it), and for each ratio and preset
    // code (edges_for).
    initial begin
        logic [5:0] ratio;
        for (int select = 0; select < 3; select++) begin
            ratio = 6'(24 + 4 * select);
            for (int edges = 1; edges <= ratio; edges++)
                $display("EDGE %0d %0d presets=%0d first=%0d earlier=%0d", ratio, edges,
                         dut.presets_for(6'(edges), ratio), dut.realign_first(6'(edges), ratio),
                         dut.earlier_edge(6'(edges), ratio));
            for (int presets = 0; presets < 32; presets++)
                $display("PRESETS %0d %0d edges=%0d", ratio, presets, dut.edges_for(5'(presets), ratio));
        end
        $display("DONE");
        $finish;
    end

endmodule
