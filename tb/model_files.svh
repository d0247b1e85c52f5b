// Bits and expected words written by the bit-true model, for both benches

task automatic read_model_files();
    string path;
    int    file, value, clock;

    if (!$value$plusargs("stimulus=%s", path))
        $fatal(1, "error: no +stimulus file");
    file = $fopen(path, "r");
    if (file == 0)
        $fatal(1, "error: cannot open %0s", path);
    while (bit_count < MAX_BITS && $fscanf(file, "%d\n", value) == 1) begin
        stimulus[bit_count] = value[0];
        bit_count++;
    end
    $fclose(file);

    if (!$value$plusargs("expected=%s", path))
        $fatal(1, "error: no +expected file");
    file = $fopen(path, "r");
    if (file == 0)
        $fatal(1, "error: cannot open %0s", path);
    while (word_count < MAX_WORDS && $fscanf(file, "%d %d\n", clock, value) == 2) begin
        expected_clock[word_count] = clock;
        expected_word[word_count] = value;
        word_count++;
    end
    $fclose(file);
endtask
