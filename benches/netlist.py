"""Hierarchy walk over our SPICE subcircuits, to find kit devices by flat node names."""
from pathlib import Path


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(texts):
    """Subcircuit name -> (ports, instance lines); names are lower case."""
    subckts, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = (name, ports, [])
            elif key == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and key.startswith("x"):
                current[2].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subckts


def instance_nodes(words):
    """Nodes and subcircuit name of an X line (parameters dropped)."""
    plain = [w.lower() for w in words[1:] if "=" not in w]
    if not plain:
        raise ValueError(f"bad instance line: {' '.join(words)}")
    return plain[:-1], plain[-1]


def devices(subckts, top, top_nodes, kinds, prefix=""):
    """Yield (path, kind, nodes) of each kit device of the given kinds under top."""
    if top not in subckts:
        raise ValueError(f"unknown subcircuit {top}")
    ports, body = subckts[top]
    if len(ports) != len(top_nodes):
        raise ValueError(f"{top}: {len(top_nodes)} nodes for {len(ports)} ports")
    mapping = dict(zip(ports, top_nodes))

    def flat(node):
        if node == "0":
            return "0"
        return mapping.get(node, prefix + node)

    for words in body:
        nodes, kind = instance_nodes(words)
        name = words[0].lower()
        mapped = [flat(n) for n in nodes]
        if kind in kinds:
            yield prefix + name, kind, mapped
        elif kind in subckts:
            yield from devices(subckts, kind, mapped, kinds, prefix + name + ".")


def load(paths):
    return parse(Path(p).read_text() for p in paths)
