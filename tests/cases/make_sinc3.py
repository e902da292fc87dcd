#!/usr/bin/env python3
"""Reference cases for the sinc3 decimator bench and the decimation tool.

Generated files in this folder named sinc3_* come from this script: python3 make_sinc3.py
"""
import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
HEADER = "# por_n band_4k dout sample_valid sample"
written = []


def ratio(band):
    return 64 if band else 32


def width(band):
    return 3 * int(math.log2(ratio(band))) + 2


def kernel(r):
    """Impulse response of ((1 - z^-R) / (1 - z^-1))^3, 3R - 2 integer taps summing to R^3."""
    box = np.ones(r, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def wrap(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def second_order(levels):
    """Boser-Wooley loop (a1 = 1/4, a2 = 1/2, a2 b2 = 1/4) in integers, input in units of 2^-16 FS.

    first is kept in units of 2^-18 FS and second in units of 2^-19 FS, so every update is exact.
    """
    unit = 1 << 16
    first = second = 0
    bits = np.zeros(len(levels), dtype=np.int64)
    for n, level in enumerate(levels):
        y = 1 if second >= 0 else -1
        bits[n] = 1 if y > 0 else 0
        second += first - 2 * y * unit
        first += int(level) - y * unit
    return bits


def tone(cycles, bin_number, amplitude):
    n = np.arange(cycles)
    return np.round(amplitude * 65536 * np.sin(2 * np.pi * bin_number * n / cycles)).astype(np.int64)


def schedule(por, band):
    """Edges at which the filter restarts, and the band of each run, from the synchronisers.

    por_n and band_4k of cycle n reach the registers at edge n + 1. por_n passes three stages and
    band_4k two, and a mismatch of the synchronised band with the running band clears the filter
    for one edge. Returns, for each cycle, the start edge of the run in force after that edge
    (None while cleared) and its band.
    """
    cycles = len(por)
    ready = [0, 0, 0]
    band_meta = band_sync = active = 0
    runs = []
    start = None
    por_before = 0
    band_before = band[0]
    for n in range(cycles):
        if por_before:
            clear = not ready[2] or band_sync != active
            if clear:
                active = band_sync
                start = None
            elif start is None:
                start = n
            ready = [1, ready[0], ready[1]]
            band_meta, band_sync = band_before, band_meta
        if not por[n]:
            ready = [0, 0, 0]
            band_meta = band_sync = active = 0
            start = None
        runs.append((start, active))
        por_before = por[n]
        band_before = band[n]
    return runs


def reference(por, band, bits):
    """Expected sample_valid and sample of every cycle from the defining sum.

    A run that starts at edge s integrates the bit sampled on the falling edge before it, so its
    input is x[n] = 2 b[n] - 1 for n >= s - 1 and zero before. It decimates at edges
    m = s + R - 1 + j R, and sample j is the sum of h[i] x[m - 4 - i]. Samples 0 to 2 are withheld;
    from sample 3 on, sample is loaded and sample_valid is high for the cycle after edge m.
    """
    runs = schedule(por, band)
    valid = np.zeros(len(por), dtype=np.int64)
    sample = np.zeros(len(por), dtype=np.int64)
    held = 0
    for n, (start, active) in enumerate(runs):
        if start is None:
            held = 0
            continue
        r = ratio(active)
        if n >= start + r - 1 and (n - start - r + 1) % r == 0 and (n - start - r + 1) // r >= 3:
            taps = kernel(r)
            newest = n - 4
            oldest = newest - len(taps) + 1
            assert oldest >= start - 1
            x = 2 * bits[oldest:newest + 1] - 1
            held = int(np.dot(taps[::-1], x))
            valid[n] = 1
        sample[n] = held
    return valid, sample


def registers(por, band, bits):
    """Register-level model of the decimator, with the architecture's register width per band."""
    cycles = len(por)
    state = {}

    def cleared():
        state.update(ready=[0, 0, 0], band_meta=0, band_sync=0, band=0, dout=0, phase=0, primed=0,
                     integrators=[0, 0, 0], delays=[0, 0, 0], sample=0, valid=0)

    cleared()
    valid = np.zeros(cycles, dtype=np.int64)
    sample = np.zeros(cycles, dtype=np.int64)
    por_before = 0
    band_before = band[0]
    for n in range(cycles):
        if por_before:
            old = {key: (list(value) if isinstance(value, list) else value) for key, value in state.items()}
            if not old["ready"][2] or old["band_sync"] != old["band"]:
                state.update(band=old["band_sync"], phase=0, primed=0, integrators=[0, 0, 0],
                             delays=[0, 0, 0], sample=0, valid=0)
            else:
                bits_wide = width(old["band"])
                first, second, third = old["integrators"]
                step = 1 if old["dout"] else -1
                state["integrators"] = [wrap(first + step, bits_wide), wrap(second + first, bits_wide),
                                        wrap(third + second, bits_wide)]
                state["valid"] = 0
                if old["phase"] == ratio(old["band"]) - 1:
                    state["phase"] = 0
                    comb1 = wrap(third - old["delays"][0], bits_wide)
                    comb2 = wrap(comb1 - old["delays"][1], bits_wide)
                    comb3 = wrap(comb2 - old["delays"][2], bits_wide)
                    state["delays"] = [third, comb1, comb2]
                    if old["primed"] == 3:
                        state["sample"] = comb3
                        state["valid"] = 1
                    else:
                        state["primed"] = old["primed"] + 1
                else:
                    state["phase"] = old["phase"] + 1
            state["ready"] = [1, old["ready"][0], old["ready"][1]]
            state["band_meta"] = band_before
            state["band_sync"] = old["band_meta"]
        if not por[n]:
            cleared()
        else:
            state["dout"] = state["ready"][0] & int(bits[n])
        valid[n] = state["valid"]
        sample[n] = state["sample"]
        por_before = por[n]
        band_before = band[n]
    return valid, sample


def write_case(name, note, por, band, bits):
    """One line a clock cycle: por_n, band_4k and dout as the bench drives them, then sample_valid
    and sample as the decimator must show them late in the same cycle.

    The bench starts cycle n at clk's rising edge n, drives dout 30 ns later, por_n and band_4k
    100 ns later, and compares the outputs 400 ns after the edge. The defining sum and the
    register model, with the architecture's widths (17 bits at R = 32, 20 at R = 64) wrapping
    around, must agree on every cycle, or nothing is written.
    """
    por = np.asarray(por, dtype=np.int64)
    band = np.asarray(band, dtype=np.int64)
    bits = np.asarray(bits, dtype=np.int64)
    valid, sample = reference(por, band, bits)
    check_valid, check_sample = registers(por, band, bits)
    if not (np.array_equal(valid, check_valid) and np.array_equal(sample, check_sample)):
        bad = np.flatnonzero((valid != check_valid) | (sample != check_sample))
        sys.exit(f"make_sinc3: {name}: the register model leaves the defining sum at cycle {bad[0]}")
    path = HERE / f"{name}.txt"
    with path.open("w") as out:
        out.write(f"# generated by make_sinc3.py: {note}\n")
        out.write(HEADER + "\n")
        out.write(f"cycles {len(por)}\n")
        for row in zip(por, band, bits, valid, sample):
            out.write(" ".join(str(int(value)) for value in row) + "\n")
    print(f"wrote {path.name} ({len(por)} cycles, {int(valid.sum())} valid samples)")
    written.append(name)
    return valid, sample


def decimated(bits, band):
    """Valid samples of scripts/decimate.tcl: sample k covers bits R (k + 1) - 1 to R (k + 4) - 4."""
    r = ratio(band)
    taps = kernel(r)[::-1]
    x = 2 * np.asarray(bits, dtype=np.int64) - 1
    count = (len(bits) + 3) // r - 3
    return [int(np.dot(taps, x[r * (k + 4) - 4 - len(taps) + 1:r * (k + 4) - 3])) for k in range(count)]


def write_record(name, note, bits):
    """A bitstream as the model bench writes it, and its valid samples at both ratios.

    The tool's drive (por_n released in cycle 3, the first bit in cycle 6, four cycles after the
    last) is replayed through the register timing too, and must give the same samples.
    """
    (HERE / f"{name}.txt").write_text(f"# generated by make_sinc3.py: {note}\n"
                                      + "".join(f"{int(bit)}\n" for bit in bits))
    print(f"wrote {name}.txt ({len(bits)} bits)")
    for band_value in (0, 1):
        samples = decimated(bits, band_value)
        cycles = 6 + len(bits) + 4
        por = np.ones(cycles, dtype=np.int64)
        por[:3] = 0
        drive = np.concatenate([np.zeros(6, dtype=np.int64), bits, np.zeros(4, dtype=np.int64)])
        valid, sample = reference(por, np.full(cycles, band_value, dtype=np.int64), drive)
        if list(sample[valid == 1]) != samples:
            sys.exit(f"make_sinc3: {name}: the tool's timing leaves the defining sum at band_4k = {band_value}")
        out = HERE / f"{name}_r{ratio(band_value)}.txt"
        out.write_text(f"# generated by make_sinc3.py: valid samples of {name}.txt at R = {ratio(band_value)}\n"
                       + "".join(f"{value}\n" for value in samples))
        print(f"wrote {out.name} ({len(samples)} samples)")


def powered(cycles, band_value, bits, low=4):
    """por_n low for the first cycles, then high; band_4k fixed."""
    por = np.ones(cycles, dtype=np.int64)
    por[:low] = 0
    return por, np.full(cycles, band_value, dtype=np.int64), bits


def main():
    # full scale and zero at both ratios
    for band_value in (0, 1):
        r = ratio(band_value)
        cycles = 4 + 3 + 10 * r
        for name, bits, note in (
                ("plus", np.ones(cycles, dtype=np.int64), "+full scale, every bit 1"),
                ("minus", np.zeros(cycles, dtype=np.int64), "-full scale, every bit 0"),
                ("zero", np.arange(cycles, dtype=np.int64) % 2, "zero, bits alternating")):
            write_case(f"sinc3_dc_{name}_r{r}", f"{note}, R = {r}", *powered(cycles, band_value, bits))

    # tone of the second-order loop at both ratios
    tone_r32 = second_order(tone(4096, 13, 0.5))
    write_case("sinc3_tone_r32", "second-order loop, -6 dBFS tone in bin 13 of 4096 (6.5 kHz), R = 32",
               *powered(4 + 4096, 0, np.concatenate([np.zeros(4, dtype=np.int64), tone_r32])))
    tone_r64 = second_order(tone(8192, 13, 0.5))
    write_case("sinc3_tone_r64", "second-order loop, -6 dBFS tone in bin 13 of 8192 (3.25 kHz), R = 64",
               *powered(4 + 8192, 1, np.concatenate([np.zeros(4, dtype=np.int64), tone_r64])))

    # band_4k changes while converting
    # The first change falls between decimations, the second two cycles before a decimation at
    # R = 64, which still completes at the old ratio because the synchroniser takes two edges.
    cycles = 4096
    bits = second_order(tone(cycles, 13, 0.5))
    por, band, _ = powered(cycles, 0, bits)
    rise = 1000
    band[rise:] = 1
    start = next(run for run, active in schedule(por, band)[rise:] if run is not None and active)
    fall = start + 64 - 1 + 6 * 64 - 2
    band[fall:] = 0
    write_case("sinc3_band_change", f"second-order tone, band_4k raised in cycle {rise} and lowered in cycle "
               f"{fall}, two cycles before a decimation at R = 64", por, band, bits)

    # band_4k high for a single cycle
    # The synchroniser holds the pulse for one edge, so the filter clears twice and restarts at R = 32.
    cycles = 2048
    bits = second_order(tone(cycles, 13, 0.5))
    por, band, _ = powered(cycles, 0, bits)
    band[700] = 1
    write_case("sinc3_band_pulse", "second-order tone at R = 32, band_4k high in cycle 700 alone", por, band, bits)

    # por_n pulled low while converting
    # The first pull lands in the cycle of a valid strobe and holds for three cycles, the second
    # lasts one cycle. band_4k is high throughout, so each release restarts at R = 64.
    cycles = 4096
    bits = second_order(tone(cycles, 13, 0.5))
    por, band, _ = powered(cycles, 1, bits)
    valid, _ = reference(por, band, bits)
    strobe = int(np.flatnonzero(valid)[6])
    por[strobe:strobe + 3] = 0
    pulse = strobe + 3 + 7 * 64 + 10
    por[pulse] = 0
    write_case("sinc3_por_mid", f"second-order tone at R = 64, por_n low in cycles {strobe} to {strobe + 2}, "
               f"the first of them with a valid strobe, and again in cycle {pulse}", por, band, bits)

    # record for the decimation tool, the R = 64 tone without its reset cycles
    write_record("sinc3_record", "second-order loop, -6 dBFS tone in bin 13 of 8192 (3.25 kHz)", tone_r64)

    # garbled cases, each of which the bench must fail
    good = (HERE / "sinc3_dc_plus_r32.txt").read_text().splitlines()
    garbled = {
        "sinc3_garbled_value.txt": ("a dout of 2 in cycle 20", 3 + 20, "1 0 2 0 0"),
        "sinc3_garbled_word.txt": ("a word in place of a sample in cycle 200", 3 + 200, "1 0 1 0 high"),
        "sinc3_garbled_fields.txt": ("a line of four fields in cycle 30", 3 + 30, "1 0 1 0"),
    }
    for file_name, (note, index, line) in garbled.items():
        lines = [f"# generated by make_sinc3.py: {note}"] + good[1:]
        lines[index] = line
        (HERE / file_name).write_text("\n".join(lines) + "\n")
        print(f"wrote {file_name}")
    lines = [f"# generated by make_sinc3.py: the +full scale case cut after 100 of its cycles"] + good[1:3 + 100]
    (HERE / "sinc3_garbled_short.txt").write_text("\n".join(lines) + "\n")
    print("wrote sinc3_garbled_short.txt")

    # lists of the cases the bench replays
    (HERE / "sinc3_cases.list").write_text("# generated by make_sinc3.py: the reference cases\n"
                                           + "".join(f"{name}.txt\n" for name in written))
    bad = sorted(garbled) + ["sinc3_garbled_short.txt", "sinc3_no_such_case.txt"]
    (HERE / "sinc3_garbled.list").write_text("# generated by make_sinc3.py: garbled and missing cases, each of "
                                             "which must fail\n" + "".join(f"{name}\n" for name in bad))
    print("wrote sinc3_cases.list and sinc3_garbled.list")


if __name__ == "__main__":
    main()
