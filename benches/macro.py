"""Deck pieces shared by the command benches of the lowpass macro."""
import os

CODE_BITS = 5
INPUT_COMMON_MODE = 0.75


def bits(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"code {code} is outside 0 to 31")
    return [(code >> k) & 1 for k in range(CODE_BITS)]


def input_common_mode():
    """Input common mode in volts, from the corner parameter vincm where one is set."""
    return float(os.environ.get("SIGNOFF_VINCM", INPUT_COMMON_MODE))


def held_input(differential):
    """Source lines that hold the inputs at a DC differential voltage about the input common mode."""
    vincm = input_common_mode()
    return [f"vinp inp_drive 0 dc {vincm + differential / 2:g}", f"vinn inn_drive 0 dc {vincm - differential / 2:g}"]


def macro(env, trim_on, fuse_code=None, source=None, half_bw=0, enable="{vdd}", iref_cap=0.0):
    """The macro with its supply, references, source and load.

    With fuse_code the filter's code pins are driven from the bench; otherwise the logic drives them.
    source replaces the default AC source (1 V differential) behind the 50 Ohm resistors. half_bw is
    the mode pin's level (0 or 1, or a source value), held in the parameter halfbw. enable is the
    en pin's source value. iref_cap, in farads, loads the iref pin beside the ideal 10 uA source.
    """
    if iref_cap < 0:
        raise ValueError(f"iref capacitance {iref_cap:g} F is negative")
    if half_bw in (0, 1):
        mode = [f".param halfbw={half_bw}", "vhalf_bw half_drive 0 {halfbw*vdd}"]
    else:
        mode = [f"vhalf_bw half_drive 0 {half_bw}"]
    if source is None:
        vincm = input_common_mode()
        source = [f"vinp inp_drive 0 dc {vincm:g} ac 0.5", f"vinn inn_drive 0 dc {vincm:g} ac -0.5"]
    lines = [
        env.includes("resistors", "filter", "replica", "lowpass"),
        "xdut inp inn outp outn vcm iref en trim_en rep_reset comp_az comp_strobe comp_out",
        "+ code0 code1 code2 code3 code4 fcode0 fcode1 fcode2 fcode3 fcode4 half_bw vdd 0 lowpass",
        "* supply, references and 50 Ohm signal source",
        "vsupply vdd 0 {vdd}",
        "vcm_source vcm_drive 0 0.75",
        "rcm vcm_drive vcm 50",
        "vref_supply iref_supply 0 {vdd}",
        "iref iref_supply iref 10u",
        *([f"ciref iref 0 {iref_cap:g}"] if iref_cap else []),
        f"ven en_drive 0 {enable}",
        "ren en_drive en 1k",
        *source,
        "rinp inp_drive inp 50",
        "rinn inn_drive inn 50",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "* mode pin",
        *mode,
        "rhalf_bw half_drive half_bw 1k",
    ]
    if not trim_on:
        lines += ["* trim circuits powered down",
                  "vtrim trim_drive 0 0", "rtrim trim_drive trim_en 1k",
                  "vreset reset_drive 0 {vdd}", "rreset reset_drive rep_reset 1k",
                  "vaz az_drive 0 {vdd}", "raz az_drive comp_az 1k",
                  "vstrobe strobe_drive 0 0", "rstrobe strobe_drive comp_strobe 1k"]
        lines += [f"vcode{k} code_drive{k} 0 0\nrcode{k} code_drive{k} code{k} 1k" for k in range(CODE_BITS)]
    if fuse_code is not None:
        lines.append(f"* filter code {fuse_code}")
        lines += [f".param fbit{k}={bit}\nvfcode{k} fcode_drive{k} 0 {{fbit{k}*vdd}}\nrfcode{k} fcode_drive{k} fcode{k} 1k"
                  for k, bit in enumerate(bits(fuse_code))]
    return "\n".join(lines)


TRIM_ON = "vtrim trim_drive 0 {vdd}"


def trim_branch(env, code, inputs, trim="{vdd}", reset="{vdd}", comparator=("{vdd}", "0")):
    """The replica with the bias cell, trim on and the search register at the code.

    The filter is left out, so the replica's power-up transient stays short. The bias cell's filter
    outputs sink into 10 kOhm from the supply instead of the opamps' diodes. trim, reset and the
    comparator's az and strobe are source values (a level or a pwl) behind 1 kOhm; with comparator
    None the replica runs alone. A code or a control given as None leaves its pins undriven, for
    trim_sar to drive as it does in the macro.
    """
    lines = [env.includes("resistors"),
             "xbias iref en 0 trim_en vcm ib1 ib2 ib3 ib4 ib_rep ib_cmp vrefp vrefn vdd 0 bias",
             f"xdut {inputs} rep_outp rep_outn vcm ib_rep rep_reset code0 code1 code2 code3 code4 vdd 0 replica",
             "vsupply vdd 0 {vdd}", "vref_supply iref_supply 0 {vdd}", "iref iref_supply iref 10u",
             "vcm_source vcm_drive 0 0.75", "rcm vcm_drive vcm 50",
             "ven en_drive 0 {vdd}", "ren en_drive en 1k",
             *control("trim", "trim_en", trim), *control("reset", "rep_reset", reset)]
    lines += [f"rib{k} vdd ib{k} 10k" for k in range(1, 5)]
    if code is not None:
        lines += [f"vcode{k} code_drive{k} 0 {{{bit}*vdd}}\nrcode{k} code_drive{k} code{k} 1k"
                  for k, bit in enumerate(bits(code))]
    if comparator:
        # comparator on the reference during reset, as in the macro, with the macro's wire loads
        az, strobe = comparator
        lines += ["xcomp rep_outp rep_outn vrefp vrefn comp_az comp_strobe comp_out ib_cmp vdd 0 comparator",
                  *control("az", "comp_az", az), *control("strobe", "comp_strobe", strobe),
                  "cwire_vrefp vrefp 0 60f", "cwire_vrefn vrefn 0 60f",
                  "cwire_p rep_outp 0 40f", "cwire_n rep_outn 0 40f"]
    else:
        lines += ["rib_cmp vdd ib_cmp 10k", "cwire_p rep_outp 0 100f", "cwire_n rep_outn 0 100f"]
    return lines


def control(name, pin, value):
    """A control pin driven through 1 kOhm, or nothing when value is None."""
    if value is None:
        return []
    return [f"v{name} {name}_drive 0 {value}", f"r{name} {name}_drive {pin} 1k"]
