def write_wave(path, time, columns):
    """A record in the layout that ngspice wrdata writes."""
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for index, instant in enumerate(time):
            values = [instant] + [columns[name][index] for name in columns]
            handle.write("".join(f"{value: .10e} " for value in values) + "\n")
    return str(path)
