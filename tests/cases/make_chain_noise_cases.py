# ------------------------------------------------------------------------------
# make_chain_noise_cases.py    writes the chain_noise_*.raw test cases
# ------------------------------------------------------------------------------
from pathlib import Path

HERE = Path(__file__).parent

NAMES = ["frequency", "inoise_spectrum",
         "onoise.m.xvco.xfixed.msky130_fd_pr__nfet_01v8",
         "onoise.m.xvco.xfixed.msky130_fd_pr__nfet_01v8.1overf",
         "onoise_r.xvco.xrfilt1.rbody", "onoise_r.xvco.xrfilt1.rbody_thermal",
         "onoise_r.xvco.xrfilt1.rhead",
         "onoise.m.xvco.xinv_n1.msky130_fd_pr__nfet_01v8", "onoise_spectrum"]

# gain^2 of 1e-2 and 4e-3; the .1overf and _thermal parts are inside their totals
ROWS = [[1e5, 5.11e-10, 4e-12, 3e-12, 1e-13, 1e-13, 1e-14, 1e-12, 5.11e-12],
        [1e6, 3.275e-10, 1e-12, 0.5e-12, 1e-13, 1e-13, 1e-14, 2e-13, 1.31e-12]]


def raw(rows, points):
    head = ["Title: * chain noise case, written by make_chain_noise_cases.py",
            "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
            "Flags: real", f"No. Variables: {len(NAMES)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage^2-density'}"
             for index, name in enumerate(NAMES)]
    body = ["Values:"]
    for index, row in enumerate(rows):
        body.append(f" {index}\t{row[0]:.15e}")
        body += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(head + body) + "\n"


def write(folder):
    """Writes the three cases into folder; the tests call it, so no raw file is committed."""
    folder = Path(folder)
    (folder / "chain_noise_ok.raw").write_text(raw(ROWS, 2))
    (folder / "chain_noise_short.raw").write_text(raw(ROWS[:1], 2))
    (folder / "chain_noise_garbled.raw").write_text(raw(ROWS, 2).replace("1.000000000000000e-12", "1.0000000000e-1Z", 1))


if __name__ == "__main__":
    write(HERE)
