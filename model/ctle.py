from model.channel import transfer


def ctle_transfer(parameters):
    """Measured ctle transfer function, slicer input over ctle input, at the boost the parameters chose."""
    boost = parameters["ctle"]["boost"]
    if not isinstance(boost, int) or not 0 <= boost <= 7:
        raise ValueError(f"boost {boost!r} is not a code 0 to 7")
    return transfer(parameters, "ctle")


def slicer_input_transfers(parameters):
    """Victim and neighbour transfer functions from their sources to the victim's slicer input."""
    ctle = ctle_transfer(parameters)
    channel = parameters["channel"]
    victim = transfer(channel, "victim")
    neighbour = transfer(channel, "neighbour")
    if not victim.shape == neighbour.shape == ctle.shape:
        raise ValueError("channel and ctle transfer functions differ in length")
    return victim * ctle, neighbour * ctle
