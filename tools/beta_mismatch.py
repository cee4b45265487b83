#!/usr/bin/env python3
"""Beta mismatch for SKY130 netlists"""

import argparse
import ast
import math
import random
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"

SCALE_SUFFIXES = [
    ("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
    ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15),
]

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

EPILOG = """\
Every kit MOS (an X or M card whose model starts with sky130_fd_pr__ and
contains "fet") gets w' = w (1 + d), with d drawn from
random.Random(f"{seed}:{path}").gauss(0, 1) times sigma / sqrt(W L mult).
The path is the dotted, lower-case chain of instance names below the top cell
(x1.xm3). W is w as written, because the kit passes w to BSIM4 as the total
width of all nf fingers, and its own threshold mismatch scales with
sqrt(l w mult) in the same way. A device with nf fingers is therefore drawn
once for its whole area.

Units: a plain number is in um, as the kit's .option scale=1u makes it (the
project writes w=10 l=0.5). A number with an SI suffix (10u) is read in metres,
as in a netlist without scale, and is written back with the same suffix.
A braced value must be plain arithmetic on numbers, otherwise the tool stops.

Every subcircuit below the top cell is copied once for each instance path and
the copies are named <cell>__<path with _>. The top cell keeps its name and
ports. Junction areas and perimeters are left as written, and .include and .lib
lines are not followed.
"""


class NetlistError(Exception):
    pass


class Card:
    """One logical SPICE line built from its physical lines."""

    def __init__(self, source, lineno, indices, lines):
        self.source = source
        self.lineno = lineno
        self.indices = indices
        self.pieces = []
        parts = []
        offset = 0
        for position, index in enumerate(indices):
            line = lines[index]
            column = 0
            if position > 0:
                column = line.index("+") + 1
            code = strip_comment(line[column:])
            self.pieces.append((index, offset, offset + len(code), column))
            parts.append(code)
            offset += len(code) + 1
        self.text = " ".join(parts)
        words = self.text.split()
        self.word = words[0].lower() if words else ""
        self._tokens = None

    @property
    def tokens(self):
        # Tokenize on demand, so lines the tool never edits cannot stop it
        if self._tokens is None:
            self._tokens = tokenize(self.text, self)
        return self._tokens

    def where(self):
        return f"{self.source}:{self.lineno}"

    def locate(self, start, end):
        for index, begin, finish, column in self.pieces:
            if begin <= start and end <= finish:
                return index, column + start - begin, column + end - begin
        raise NetlistError(f"{self.where()}: cannot edit a value split over lines")


class Token:
    def __init__(self, text, start, end, key=None):
        self.text = text
        self.start = start
        self.end = end
        self.key = key


class Definition:
    """A .subckt with its cards and the definitions nested in it."""

    def __init__(self, name, header, parent):
        self.name = name
        self.header = header
        self.parent = parent
        self.body = []
        self.local = {}
        self.last = None


def strip_comment(code):
    depth = 0
    for position, char in enumerate(code):
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0 and char == ";":
            return code[:position]
        elif depth == 0 and char == "$" and (position == 0 or code[position - 1] in " \t"):
            return code[:position]
    return code


def tokenize(text, card):
    # Split into words, braces and "=" signs
    raw = []
    position = 0
    while position < len(text):
        char = text[position]
        if char in " \t\r\n,":
            position += 1
        elif char == "=":
            raw.append(Token("=", position, position + 1))
            position += 1
        elif char == "{":
            depth = 0
            end = position
            while end < len(text):
                if text[end] == "{":
                    depth += 1
                elif text[end] == "}":
                    depth -= 1
                    if depth == 0:
                        break
                end += 1
            if end >= len(text):
                raise NetlistError(f"{card.where()}: unbalanced brace")
            raw.append(Token(text[position:end + 1], position, end + 1))
            position = end + 1
        else:
            end = position
            while end < len(text) and text[end] not in " \t\r\n,={":
                end += 1
            raw.append(Token(text[position:end], position, end))
            position = end

    # Join key = value into one parameter token
    tokens = []
    index = 0
    while index < len(raw):
        if index + 1 < len(raw) and raw[index + 1].text == "=":
            if index + 2 >= len(raw) or raw[index + 2].text == "=":
                raise NetlistError(f"{card.where()}: parameter {raw[index].text} has no value")
            value = raw[index + 2]
            tokens.append(Token(value.text, value.start, value.end, key=raw[index].text.lower()))
            index += 3
        elif raw[index].text == "=":
            raise NetlistError(f"{card.where()}: stray '='")
        else:
            tokens.append(raw[index])
            index += 1
    return tokens


def read_cards(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file")

    # Group physical lines into cards, skipping comments between continuations
    groups = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not groups:
                raise NetlistError(f"{path}:{index + 1}: continuation line with nothing to continue")
            groups[-1].append(index)
        else:
            groups.append([index])
    cards = [Card(str(path), group[0] + 1, group, lines) for group in groups]
    return lines, cards


def parse(cards):
    top_level = {}
    order = []
    stack = []
    control = False
    for card in cards:
        word = card.word
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or not word:
            continue
        elif word == ".subckt":
            if len(card.tokens) < 2 or card.tokens[1].key is not None:
                raise NetlistError(f"{card.where()}: .subckt without a name")
            parent = stack[-1] if stack else None
            definition = Definition(card.tokens[1].text, card, parent)
            scope = parent.local if parent else top_level
            key = definition.name.lower()
            if key in scope:
                raise NetlistError(f"{card.where()}: subcircuit {definition.name} defined twice")
            scope[key] = definition
            if parent:
                parent.body.append(definition)
            order.append(definition)
            stack.append(definition)
        elif word == ".ends":
            if not stack:
                raise NetlistError(f"{card.where()}: .ends without .subckt")
            stack.pop().last = card
        elif stack:
            stack[-1].body.append(card)
    if stack:
        raise NetlistError(f"{stack[-1].header.where()}: .subckt {stack[-1].name} has no .ends")
    return top_level, order


def parse_value(text, card, name):
    """Return (number as written, suffix, value with the suffix applied)."""
    if text.startswith("{"):
        value = evaluate(text, card, name)
        return value, "", value
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{card.where()}: {name}={text} is not a number")
    number = float(match.group(0))
    suffix = text[match.end():]
    if not suffix:
        return number, "", number
    for letters, scale in SCALE_SUFFIXES:
        if suffix.lower().startswith(letters):
            return number, suffix, number * scale
    raise NetlistError(f"{card.where()}: {name}={text} has an unknown suffix")


def to_um(text, card, name):
    # Plain numbers are in um under the kit's scale, suffixed ones in metres
    number, suffix, value = parse_value(text, card, name)
    return (number, suffix, value * 1e6 if suffix else value)


def evaluate(text, card, name):
    expression = text[1:-1].strip()
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        tree = None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Add, ast.Sub,
               ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)
    if tree is None or not all(isinstance(node, allowed) for node in ast.walk(tree)):
        raise NetlistError(f"{card.where()}: cannot evaluate {name}={text} (only plain arithmetic on numbers)")
    try:
        value = eval(compile(tree, "<value>", "eval"), {"__builtins__": {}})
    except (ArithmeticError, TypeError):
        raise NetlistError(f"{card.where()}: cannot evaluate {name}={text}")
    if not isinstance(value, (int, float)):
        raise NetlistError(f"{card.where()}: cannot evaluate {name}={text}")
    return float(value)


def split_instance(card):
    """Return (nodes, model, params) of an X or M card."""
    tokens = card.tokens[1:]
    positional = []
    params = {}
    for token in tokens:
        if token.key is not None:
            if token.key in params:
                raise NetlistError(f"{card.where()}: parameter {token.key} given twice")
            params[token.key] = token
        elif token.text.lower() == "params:":
            continue
        elif params:
            raise NetlistError(f"{card.where()}: garbled device line, {token.text} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{card.where()}: garbled device line, no nodes or no model")
    return positional[:-1], positional[-1], params


def is_kit_fet(model):
    name = model.lower()
    return name.startswith(KIT_PREFIX) and "fet" in name[len(KIT_PREFIX):]


def lookup(name, definition, top_level):
    key = name.lower()
    scope = definition
    while scope is not None:
        if key in scope.local:
            return scope.local[key]
        scope = scope.parent
    return top_level.get(key)


class Rewriter:
    def __init__(self, lines, top_level, order, seed, sigma, verbose):
        self.lines = lines
        self.top_level = top_level
        self.seed = seed
        self.sigma = sigma
        self.verbose = verbose
        self.taken = {definition.name.lower() for definition in order}
        self.copies = []
        self.ancestry = []
        self.devices = 0
        self.warnings = set()

    def copy_name(self, definition, path):
        base = definition.name + "__" + "_".join(path)
        name = base
        count = 2
        while name.lower() in self.taken:
            name = f"{base}_{count}"
            count += 1
        self.taken.add(name.lower())
        return name

    def vary(self, card, path, model, params):
        for required in ("w", "l"):
            if required not in params:
                raise NetlistError(f"{card.where()}: {model.text} without {required}=")
        number, suffix, width_um = to_um(params["w"].text, card, "w")
        length_um = to_um(params["l"].text, card, "l")[2]
        mult = 1.0
        for key in ("mult", "m"):
            if key in params:
                mult *= parse_value(params[key].text, card, key)[2]
        if width_um <= 0 or length_um <= 0 or mult <= 0:
            raise NetlistError(f"{card.where()}: w, l and mult must be positive")
        instance_path = ".".join(path).lower()
        draw = random.Random(f"{self.seed}:{instance_path}").gauss(0, 1)
        factor = 1 + draw * self.sigma / math.sqrt(width_um * length_um * mult)
        written = f"{number * factor:.10g}{suffix}"
        self.devices += 1
        if self.verbose:
            print(f"  {instance_path}: w={params['w'].text} -> {written}")
        return params["w"], written

    def rewrite(self, definition, path, new_name):
        """Return the lines of one copy of definition at path."""
        edits = {}

        def edit(card, token, text):
            index, start, end = card.locate(token.start, token.end)
            edits.setdefault(index, []).append((start, end, text))

        if new_name != definition.name:
            edit(definition.header, definition.header.tokens[1], new_name)
            ends = definition.last.tokens
            if len(ends) > 1:
                edit(definition.last, ends[1], new_name)

        for item in definition.body:
            if isinstance(item, Definition):
                continue
            letter = item.word[:1]
            if letter not in ("x", "m"):
                continue
            word = item.tokens[0].text
            nodes, model, params = split_instance(item)
            child_path = path + [word]
            if is_kit_fet(model.text):
                if letter == "x" and len(nodes) != 4:
                    raise NetlistError(f"{item.where()}: garbled device line, {model.text} needs 4 nodes (d g s b)")
                token, text = self.vary(item, child_path, model, params)
                edit(item, token, text)
            elif letter == "x":
                child = lookup(model.text, definition, self.top_level)
                if child is None:
                    if not model.text.lower().startswith(KIT_PREFIX):
                        self.warn(f"subcircuit {model.text} is not defined here and is left as it is")
                    continue
                if "m" in params:
                    self.warn(f"{item.where()}: m= on {word} makes its copies share one draw")
                if any(child is ancestor for ancestor in self.ancestry):
                    raise NetlistError(f"{item.where()}: subcircuit {child.name} instantiates itself")
                name = self.copy_name(child, [part.lower() for part in child_path])
                edit(item, model, name)
                self.ancestry.append(child)
                self.copies.append(self.rewrite(child, child_path, name))
                self.ancestry.pop()

        # Emit the definition without its nested definitions
        nested = set()
        for item in definition.body:
            if isinstance(item, Definition):
                nested.update(range(item.header.indices[0], item.last.indices[-1] + 1))
        start = definition.header.indices[0]
        end = definition.last.indices[-1]
        output = []
        for index in range(start, end + 1):
            if index in nested:
                continue
            line = self.lines[index]
            for begin, finish, text in sorted(edits.get(index, []), reverse=True):
                line = line[:begin] + text + line[finish:]
            output.append(line)
        return output

    def warn(self, message):
        if message not in self.warnings:
            self.warnings.add(message)
            print(f"beta_mismatch: warning: {message}", file=sys.stderr)

    def run(self, top):
        self.ancestry = [top]
        lines = self.rewrite(top, [], top.name)
        return lines, self.copies


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Give every kit MOS below a top cell its own seeded width draw.",
        epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("input", nargs="+", help="netlist files, read in order as one netlist")
    parser.add_argument("-o", "--output", required=True, help="rewritten netlist")
    parser.add_argument("--seed", type=int, required=True, help="seed of the run")
    parser.add_argument("--top", required=True, help="cell whose hierarchy is varied")
    parser.add_argument("--sigma-um", type=float, default=0.02,
                        help="sigma(dbeta/beta) times sqrt(W L), in um (default 0.02)")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every draw")
    args = parser.parse_args(argv)
    if args.sigma_um < 0:
        parser.error("--sigma-um must not be negative")

    try:
        # Read the netlist
        lines = []
        cards = []
        for path in args.input:
            print(f"beta_mismatch: reading {path}")
            file_lines, file_cards = read_cards(path)
            for card in file_cards:
                card.indices = [index + len(lines) for index in card.indices]
                card.pieces = [(index + len(lines), begin, end, column)
                               for index, begin, end, column in card.pieces]
            lines.extend(file_lines)
            cards.extend(file_cards)
        top_level, order = parse(cards)
        top = top_level.get(args.top.lower())
        if top is None:
            raise NetlistError(f"no top cell {args.top} in {' '.join(args.input)}")
        for card in cards:
            if card.word in (".include", ".inc", ".lib"):
                print(f"beta_mismatch: note: {card.where()}: {card.word} is not followed")

        # Rewrite the top cell and its copies
        print(f"beta_mismatch: top {top.name}, seed {args.seed}, sigma {args.sigma_um} um")
        rewriter = Rewriter(lines, top_level, order, args.seed, args.sigma_um, args.verbose)
        top_lines, copies = rewriter.run(top)

        # Put the copies after the top cell and keep everything else
        start = top.header.indices[0]
        end = top.last.indices[-1]
        output = lines[:start]
        output.append(f"* beta mismatch of {top.name}, seed {args.seed}, sigma {args.sigma_um} um")
        output.extend(top_lines)
        for copy in copies:
            output.append("")
            output.extend(copy)
        output.extend(lines[end + 1:])
        try:
            Path(args.output).write_text("\n".join(output) + "\n")
        except OSError as error:
            raise NetlistError(f"{args.output}: cannot write ({error.strerror})")
    except NetlistError as error:
        print(f"beta_mismatch: error: {error}", file=sys.stderr)
        return 1

    print(f"beta_mismatch: {rewriter.devices} devices varied in {len(copies)} subcircuit copies")
    print(f"beta_mismatch: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
