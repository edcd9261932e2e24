# Deck templates and output

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def read_template(name):
    return (ROOT / "benches" / "generate" / name).read_text(encoding="utf-8")


def fill(template, **fields):
    for key, value in fields.items():
        template = template.replace(f"@{key.upper()}@", value)
    return template


def ps(t):
    return f"{t * 1e12:.0f}p"


def wrap(head, body, tail=")"):
    # break the card before 110 characters, keeping time and value together
    words = body.split(" ")
    line = head
    lines = []
    for k in range(0, len(words), 2):
        point = words[k] + " " + words[k + 1]
        if len(line) + len(point) > 110:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + tail)
    return "\n".join(lines)


def write_deck(name, text):
    # mark the deck as generated
    title, rest = text.split("\n", 1)
    text = f"{title}\n* written by benches/generate/{name}.py\n{rest}"

    # write it in place
    path = ROOT / "benches" / f"{name}.sp"
    path.write_text(text, encoding="utf-8")
    print(f"{name}: wrote {path.relative_to(ROOT)}, {text.count(chr(10))} lines")
