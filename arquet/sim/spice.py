OSDI = ("psp103.osdi", "psp103_nqs.osdi")


class DeckError(ValueError):
    pass


def subckt_ports(netlist_text, cell_name):
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise DeckError(f"no .subckt {cell_name} in the extracted netlist")


def net(name):
    return name.lower()


def number(value):
    return f"{value:.6g}"


def pwl(points):
    return "[ " + " ".join(f"{number(t)} {number(v)}" for t, v in points) + " ]"


def spiceinit(pdk_root):
    folder = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set norefvalue"]
    lines += [f"osdi {folder}/{name}" for name in OSDI]
    return "\n".join(lines) + "\n"
