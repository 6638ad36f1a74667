// ---------------------------------------------------------------------------
// beh_params.sv  parameter file and plusargs of the behavioural models
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

package beh_params;

    localparam int NAMES = 64;
    localparam int ITEMS = 32;

    string file;
    bit    loaded = 0;
    int    used   = 0;
    string names  [0:NAMES-1];
    int    counts [0:NAMES-1];
    real   items  [0:NAMES-1][0:ITEMS-1];

    string words  [0:ITEMS];
    int    word_count;

    // -----------------------------------------------------------------------
    // Known names and their item counts
    // -----------------------------------------------------------------------
    function automatic int expected(string name);
        if (name == "ret_trim_s")
            return ITEMS;
        if (name == "ref_delay_s"    || name == "ret_tcq_s"          || name == "ret_trim_code"  ||
            name == "ring_start_s"   || name == "ring_first_extra_s" || name == "ring_f0_hz"     ||
            name == "ring_kfine_hz"  || name == "ring_kfine2_hz"     || name == "ring_kprop0_hz" ||
            name == "ring_kprop1_hz" || name == "div4_tcq_s"         || name == "div4_k0"        ||
            name == "div678_tcq_s"   || name == "div678_m0"          || name == "div678_modulus" ||
            name == "pd_offset_s"    || name == "pd_tcq_s"           || name == "integ_init"     ||
            name == "ki_acquire"     || name == "ki_wide"            || name == "ki_narrow"      ||
            name == "prop_acquire"   || name == "prop_wide"          || name == "prop_narrow"    ||
            name == "acquire_changes"|| name == "gear_changes"       || name == "narrow_force")
            return 1;
        return 0;
    endfunction

    // -----------------------------------------------------------------------
    // Line splitting
    // -----------------------------------------------------------------------
    // Fills words[] with the fields of one line, ignoring a # comment.
    // Carriage return is written as 13 because Icarus reads "\r" as r.
    function automatic int split(string line);
        byte c;
        int  first;
        bit  in_word;
        word_count = 0;
        first      = 0;
        in_word    = 0;
        for (int i = 0; i <= line.len(); i++) begin
            c = (i < line.len()) ? line[i] : " ";
            if (c == "#" || c == " " || c == "\t" || c == "\n" || c == 8'd13) begin
                if (in_word) begin
                    if (word_count > ITEMS)
                        $fatal(1, "%s: too many fields on the line of %s", file, words[0]);
                    words[word_count] = line.substr(first, i - 1);
                    word_count++;
                end
                in_word = 0;
                if (c == "#")
                    break;
            end else if (!in_word) begin
                in_word = 1;
                first   = i;
            end
        end
        return word_count;
    endfunction

    function automatic real number(string word, string name);
        real   x;
        string rest;
        if ($sscanf(word, "%f%s", x, rest) != 1)
            $fatal(1, "%s: %s has %s, which is not a number", file, name, word);
        return x;
    endfunction

    // -----------------------------------------------------------------------
    // Loading
    // -----------------------------------------------------------------------
    function automatic int find(string name);
        for (int n = 0; n < used; n++)
            if (names[n] == name)
                return n;
        return -1;
    endfunction

    // Reads the whole file once and returns the number of parameters in it.
    function automatic int load();
        int    fd;
        string line;
        int    count;
        if (loaded)
            return used;
        if (!$value$plusargs("params:%s", file))
            $fatal(1, "no parameter file: give +params:FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "cannot open the parameter file %s", file);
        while ($fgets(line, fd)) begin
            if (split(line) == 0)
                continue;
            count = expected(words[0]);
            if (count == 0)
                $fatal(1, "%s: unknown parameter %s", file, words[0]);
            if (find(words[0]) >= 0)
                $fatal(1, "%s: parameter %s is given twice", file, words[0]);
            if (word_count - 1 != count)
                $fatal(1, "%s: %s needs %0d value(s), not %0d", file, words[0], count, word_count - 1);
            names[used]  = words[0];
            counts[used] = count;
            for (int k = 0; k < count; k++)
                items[used][k] = number(words[k + 1], words[0]);
            used++;
        end
        $fclose(fd);
        loaded = 1;
        return used;
    endfunction

    // -----------------------------------------------------------------------
    // Access
    // -----------------------------------------------------------------------
    function automatic real item(string name, int index);
        int n;
        if (load() == 0 || find(name) < 0)
            $fatal(1, "%s: parameter %s is missing", file, name);
        n = find(name);
        if (index < 0 || index >= counts[n])
            $fatal(1, "%s: %s has no item %0d", file, name, index);
        return items[n][index];
    endfunction

    function automatic real value(string name);
        return item(name, 0);
    endfunction

    // A whole number within [low, high], for counts, codes and register fields.
    function automatic int whole(string name, int low, int high);
        real x;
        x = value(name);
        if (x != $rtoi(x) || x < low || x > high)
            $fatal(1, "%s: %s = %g must be a whole number from %0d to %0d", file, name, x, low, high);
        return $rtoi(x);
    endfunction

    // A number from a +NAME:VALUE plusarg. The colon stands where an equals
    // sign would be usual, because ngspice rewrites "=" and "," inside the
    // sim_args strings of a .model line.
    function automatic real plusarg(string name);
        string text;
        real   x;
        string rest;
        if (!$value$plusargs({name, ":%s"}, text))
            $fatal(1, "no +%s:VALUE given", name);
        if ($sscanf(text, "%f%s", x, rest) != 1)
            $fatal(1, "+%s:%s is not a number", name, text);
        return x;
    endfunction

    // Output advance and input lag of the d_cosim bridges, in ps.
    function automatic real out_advance();
        real x;
        x = plusarg("out_advance") * 1e12;
        if (x < 0.0)
            $fatal(1, "+out_advance:VALUE must not be negative");
        return x;
    endfunction

    function automatic real in_lag();
        real x;
        x = plusarg("in_lag") * 1e12;
        if (x < 0.0)
            $fatal(1, "+in_lag:VALUE must not be negative");
        return x;
    endfunction

endpackage
