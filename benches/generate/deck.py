# Deck templates and output

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def read_template(name):
    return (ROOT / "benches" / "generate" / name).read_text(encoding="utf-8")


def fill(template, **fields):
    for key, value in fields.items():
        template = template.replace(f"@{key.upper()}@", value)
    return template


def write_deck(name, text):
    # mark the deck as generated
    title, rest = text.split("\n", 1)
    text = f"{title}\n* written by benches/generate/{name}.py\n{rest}"

    # write it in place
    path = ROOT / "benches" / f"{name}.sp"
    path.write_text(text, encoding="utf-8")
    print(f"{name}: wrote {path.relative_to(ROOT)}, {text.count(chr(10))} lines")
