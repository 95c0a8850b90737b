# python3 tests/drc_count.py --top CELL REPORT[=RULE,RULE...] ...
import argparse
import collections
import os
import sys
import xml.etree.ElementTree as ElementTree


def category_name(text):
    # items quote a category name that holds a dot, which is also the path separator
    text = (text or "").strip()
    if len(text) > 1 and text[0] == text[-1] == "'":
        text = text[1:-1].replace("\\'", "'")
    return text


def declared(categories, prefix=""):
    names = []
    for category in categories.findall("category"):
        name = prefix + category_name(category.findtext("name"))
        names.append(name)
        nested = category.find("categories")
        if nested is not None:
            names += declared(nested, name + ".")
    return names


def read_report(path, top):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path} cannot be parsed: {error}")
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ValueError(f"{path} is not a KLayout report database")
    if top and root.findtext("top-cell") != top:
        raise ValueError(f"{path} checked {root.findtext('top-cell')!r}, not {top!r}")
    counts = collections.Counter(category_name(item.findtext("category")) for item in root.find("items").findall("item"))
    return declared(root.find("categories")), counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top")
    parser.add_argument("reports", nargs="+")
    args = parser.parse_args()

    total = 0
    for entry in args.reports:
        path, _, expected = entry.partition("=")
        name = os.path.basename(path)
        try:
            rules, counts = read_report(path, args.top)
        except ValueError as error:
            print(f"drc_count.py: {error}", file=sys.stderr)
            return 2
        # a deck that skipped its rules writes an empty report, so named rules must be declared
        missing = [rule for rule in expected.split(",") if rule and rule not in rules]
        if missing:
            print(f"drc_count.py: {name} declares no rule {', '.join(missing)}", file=sys.stderr)
            return 2
        for rule in sorted(counts):
            print(f"{name} {rule} {counts[rule]}")
        markers = sum(counts.values())
        print(f"{name}: {len(rules)} rules, {markers} markers")
        total += markers
    print(f"total: {total} markers")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
