import sys
import tomllib
from pathlib import Path


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: crossing_config.py crossings.toml CORNER out.toml")
    source, corner, target = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    config = tomllib.loads(source.read_text())
    chosen = [entry for entry in config["corner"] if entry["name"] == corner]
    if len(chosen) != 1:
        raise SystemExit(f"{source} has no corner {corner!r}")

    # one corner a configuration, so that each corner's runs get a folder of their own
    lines = [f"# made by scripts/crossing_config.py from {source} for {corner}",
             f'include = "{config["include"]}"', f'kind = "{config["kind"]}"', f'kit = "{config["kit"]}"',
             "# records, often run beside other work, so every time-out is tripled", "patience = 3", "",
             "[models]", f'no_liberty = "{config["models"]["no_liberty"]}"', "", "[[corner]]"]
    lines += [f"{key} = {value!r}" if isinstance(value, str) else f"{key} = {value}" for key, value in chosen[0].items()]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines).replace("'", '"') + "\n")


if __name__ == "__main__":
    main()
