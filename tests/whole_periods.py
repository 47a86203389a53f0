def stub_ngspice(tmp_path, monkeypatch, text, status=0):
    """An ngspice on PATH that prints text and exits with status, in place of the simulator.

    A deck that writes node voltages gets one line of them instead. Returns a flat netlist that
    holds an empty ctl_adc5.
    """
    folder = tmp_path / "bin"
    folder.mkdir()
    output = tmp_path / "printed.txt"
    output.write_text(text)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ntarget=$(sed -n 's/^wrnodev //p' \"$2\")\n"
                      "if [ -n \"$target\" ]; then echo '.ic v(vdd) = 3.3' > \"$target\"; exit 0; fi\n"
                      f"cat '{output}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctl_adc5 VIN\n.ends\n")
    return netlist
