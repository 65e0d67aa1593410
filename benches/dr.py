"""Dynamic range: band current at fc at 3% THD over the quiet output noise from .noise."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure


EXPANDER = "@m.xchan.xfilter.xoutput.xmx.msky130_fd_pr__nfet_01v8"


def noise(code):
    """Integrated band current noise, from .noise at the band_a node over that node's
    transimpedance, and the output expander's gm UT / ID at the quiescent point."""
    lines = channel.includes() + channel.surroundings() + channel.fixed_controls(code) + channel.channel_instance() + [
        "itest 0 xchan.band_a dc 0 ac 0",
        ".control",
        "op",
        f"print {EXPANDER}[gm] {EXPANDER}[id]",
        "noise v(xchan.band_a) imic dec 40 50 25k",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dr_noise.txt onoise_spectrum",
        "alter imic ac=0",
        "alter itest ac=1",
        "ac dec 40 50 25k",
        "wrdata dr_impedance.txt v(xchan.band_a)",
        ".endc",
    ]
    text = channel.run("dr_noise.sp", lines)
    expander = measure.gm_ut_per_id(channel.value(text, f"{EXPANDER}[gm]"), channel.value(text, f"{EXPANDER}[id]"),
                                    float(os.environ.get("SIGNOFF_TEMP", "27")))
    spectrum = measure.read_wrdata(channel.folder() / "dr_noise.txt")
    impedance = measure.read_wrdata(channel.folder() / "dr_impedance.txt")
    density = measure.current_density(spectrum["frequency"], spectrum["onoise_spectrum"],
                                      impedance["frequency"], impedance["v(xchan.band_a)"])
    return measure.integrated_noise(spectrum["frequency"], density), expander


def pole_frequency(freq, impedance):
    """Frequency at which a node impedance has turned by 45 degrees from its DC phase."""
    return measure.phase_crossing(freq, impedance, -45.0)[0]


def mic_pole(code, amplitude):
    """Pole of the MIC node with the diode at the trough of the tone: the tone's peak sourced into MIC."""
    lines = channel.includes() + channel.surroundings(mic_source=f"dc {amplitude:.6g} ac 1") + \
        channel.fixed_controls(code) + channel.channel_instance() + [
            ".control",
            "op",
            "print @m.xchan.xinput.xmpd.msky130_fd_pr__pfet_01v8[id]",
            "ac dec 40 1k 100meg",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata dr_mic.txt v(mic)",
            ".endc",
        ]
    text = channel.run("dr_mic.sp", lines)
    trough = channel.value(text, "@m.xchan.xinput.xmpd.msky130_fd_pr__pfet_01v8[id]")
    data = measure.read_wrdata(channel.folder() / "dr_mic.txt")
    return pole_frequency(data["frequency"], data["v(mic)"]), abs(trough)


def main():
    code, (fc, _) = channel.nearest_code("dr")
    amplitude, distortion = channel.thd_amplitude("dr", code, fc)
    noise_rms, expander = noise(code)
    pole, trough = mic_pole(code, amplitude)
    print(f"dr_db = {measure.dr_db(distortion.rms, noise_rms):.3f}")
    print(f"signal_rms_na = {distortion.rms * 1e9:.5f}")
    print(f"noise_rms_pa = {noise_rms * 1e12:.5f}")
    print(f"input_amplitude_na = {amplitude * 1e9:.4f}")
    print(f"thd_pct = {distortion.thd * 100:.4f}")
    print(f"code = {code}")
    print(f"fc_hz = {fc:.2f}")
    print(f"mic_pole_over_fc = {pole / fc:.3f}")
    print(f"mic_trough_na = {trough * 1e9:.3f}")
    print(f"expander_gm_ut_per_id = {expander:.4f}")


if __name__ == "__main__":
    main()
