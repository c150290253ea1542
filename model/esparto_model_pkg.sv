`timescale 1ns / 1fs

package esparto_model_pkg;

    int assertion_failures = 0;

    localparam int PRINTED_FAILURES = 20;

    function automatic void assertion_failed(string what);
        assertion_failures++;
        if (assertion_failures <= PRINTED_FAILURES)
            $display("ERROR: %s", what);
        if (assertion_failures == PRINTED_FAILURES)
            $display("ERROR: further assertion failures are counted, not printed");
    endfunction

    function real to_ns(real seconds);
        return seconds * 1.0e9;
    endfunction

    // parameter file, or the one a bench has switched to
    string switched_file = "";

    function automatic void switch_parameter_file(string file);
        switched_file = file;
    endfunction

    function automatic string parameter_file();
        string file;
        if (switched_file != "")
            return switched_file;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "no parameter file, give +params=FILE");
        return file;
    endfunction

    // one scan of the file for a name; an empty text means that the file has none
    function automatic string find_parameter(string name);
        string file, line, key, text;
        int fd;

        file = parameter_file();
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "cannot open the parameter file %s", file);
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "%s %s", key, text) == 2 && key == name) begin
                $fclose(fd);
                return text;
            end
        end
        $fclose(fd);
        return "";
    endfunction

    function automatic bit has_parameter(string name);
        return find_parameter(name) != "";
    endfunction

    function automatic string text_parameter(string name);
        string text;

        text = find_parameter(name);
        if (text == "")
            $fatal(1, "%s has no %s", parameter_file(), name);
        return text;
    endfunction

    function automatic real real_parameter(string name);
        string text;
        real value;

        text = text_parameter(name);
        if ($sscanf(text, "%g", value) != 1)
            $fatal(1, "parameter %s is not a number: %s", name, text);
        return value;
    endfunction

endpackage
