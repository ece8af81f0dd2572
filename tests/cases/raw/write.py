import numpy as np


def plot(name, vectors, complex_values=False):
    names = list(vectors)
    points = len(next(iter(vectors.values())))
    lines = [
        "Title: icepole test case",
        "Date: none",
        f"Plotname: {name}",
        f"Flags: {'complex' if complex_values else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{vector}\tvoltage" for index, vector in enumerate(names)]
    lines.append("Binary:")
    if complex_values:
        values = np.column_stack([np.asarray(vectors[vector], dtype=complex) for vector in names])
        data = np.stack([values.real, values.imag], axis=-1).astype("<f8")
    else:
        data = np.column_stack([np.asarray(vectors[vector], dtype="<f8") for vector in names])
    return ("\n".join(lines) + "\n").encode() + data.tobytes()


def write(path, plots):
    with open(path, "wb") as file:
        for part in plots:
            file.write(part)
