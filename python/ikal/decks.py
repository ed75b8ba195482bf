# ==============================================================================
#  decks.py  --  SPICE decks of the trim and model benches
# ==============================================================================

from ikal import trim


# ------------------------------------------------------------------------------
#  Trim bench
# ------------------------------------------------------------------------------

def compose_deck(title, header, netlist, fixture):
    """Deck text: corner header, cell netlist, mid code and the fixture."""
    if "\n" in title:
        raise ValueError("the title must be one line")
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param code={trim.MID_CODE}",
        f".include {fixture}",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
#  Model bench
# ------------------------------------------------------------------------------

def transistor_deck(title, header, netlist, fixture, code, injections, source_ohm, load_ohm):
    """Amplifier deck with a test current source on each of the injection nets."""
    numbers = range(1, len(injections) + 1)
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param code={code} drive=1 " + " ".join(f"inject{index}=0" for index in numbers),
        f".include {fixture}",
        ".options sparse",
        "vs vsrc 0 dc 0 ac {drive}",
        f"rs vsrc rfin {source_ohm:g} noisy=0",
        f"rload rfout 0 {load_ohm:g} noisy=0",
        *[f"iinject{index} 0 {net} dc 0 ac {{inject{index}}}" for index, net in zip(numbers, injections)],
        ".end", ""])


# The sweeps run at reltol 1e-6, because at the kit's 1e-4 the solver's error
# can reach the residual limit of the fit.
def dc_deck(title, header, netlist, fixture, code, stages, bases, source_ohm, load_ohm, frozen=()):
    """Amplifier deck with each stage base held at its value in bases.

    frozen holds (node, volts) for each further node held at its operating point.
    """
    held = " ".join(f"hold{stage.number}={bases[stage.number]!r}" for stage in stages)
    # With the bases held, gmin stepping by the header's factor of 3 lost
    # Q3 at ss_hot; a factor of 10 converges at the four corners.
    return "\n".join([
        title,
        f".include {header}",
        ".option reltol=1e-6 vntol=1e-9 gminfactor=10",
        f".include {netlist}",
        f".param code={code} {held}",
        f".include {fixture}",
        "vs vsrc 0 dc 0",
        f"rs vsrc rfin {source_ohm:g}",
        f"rload rfout 0 {load_ohm:g}",
        *[f"vhold{stage.number} {stage.base} 0 dc {{hold{stage.number}}}" for stage in stages],
        *[f"vfreeze{index} {node} 0 dc {volts!r}" for index, (node, volts) in enumerate(frozen, start=1)],
        ".end", ""])


def model_card(stage, values):
    fields = " ".join(f"{name}={values[name]:.9e}" for name in
                      ("g11", "c11", "g22", "c22", "g21", "c21", "a3", "in2"))
    return f".model ikal_stage{stage.number} ikal_stage {fields}"


def instance_line(stage):
    return f"nstage{stage.number} {stage.node_in} {stage.node_out} 0 ikal_stage{stage.number}"


def model_deck(title, header, includes, ladder, cross, coils, fixture_lines, stages, parameters,
               tones, source_ohm, load_ohm):
    """Model stages inside the extracted ladder, coils, pad and load, driven by two tones.

    cross holds (ladder net, model node, farads) for each cross capacitor.
    """
    return "\n".join([
        title,
        f".include {header}",
        *[f".include {path}" for path in includes],
        ".param pin_dbm=-45",
        f".param tone_amp={{sqrt(8*{source_ohm:g}*1e-3*10**(pin_dbm/10))}}",
        *[model_card(stage, parameters[stage.number]) for stage in stages],
        "",
        ".subckt model_ladder vcc gnd rfin lad vb1",
        *[item.line for item in ladder.values()],
        ".ends model_ladder",
        "",
        "xladder 0 0 rfin lad vb1 model_ladder",
        *[f"ccross{index} {net} {node} {farads!r}"
          for index, (net, node, farads) in enumerate(cross, start=1)],
        *coils,
        *fixture_lines,
        *[instance_line(stage) for stage in stages],
        f"vtone1 tonemid 0 dc 0 ac 1 sin(0 {{tone_amp}} {tones[0]:g})",
        f"vtone2 vsrc tonemid dc 0 sin(0 {{tone_amp}} {tones[1]:g})",
        f"rs vsrc rfin {source_ohm:g} noisy=0",
        f"rload rfout 0 {load_ohm:g} noisy=0",
        ".end", ""])
