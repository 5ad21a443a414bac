#include "liberty/parser.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>

namespace threadpi::liberty {

const Attribute* Group::attribute(const std::string& name) const {
    for (const auto& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& child_type) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == child_type)
            found.push_back(&group);
    return found;
}

namespace {

enum class Kind { word, string, punct, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;

    bool is(char punct) const { return kind == Kind::punct && text.size() == 1 && text[0] == punct; }
};

bool is_special(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"';
}

std::string describe(const Token& token) {
    switch (token.kind) {
    case Kind::end: return "end of file";
    case Kind::string: return "string \"" + token.text + "\"";
    default: return "'" + token.text + "'";
    }
}

class Parser {
public:
    Parser(const std::string& text, const std::string& source, const GroupFilter& filter)
        : text_(text), source_(source), filter_(filter) {}

    ParseResult parse() {
        ParseResult result;
        Token type = next();
        if (type.kind != Kind::word || type.text != "library")
            fail(type.line, "expected a library group, found " + describe(type));
        Token open = next();
        if (!open.is('('))
            fail(open.line, "expected '(' after library, found " + describe(open));
        result.library.type = type.text;
        result.library.line = type.line;
        result.library.args = arguments();
        Token brace = next();
        if (!brace.is('{'))
            fail(brace.line, "expected '{' after library arguments, found " + describe(brace));
        body(result.library, 0);
        result.stopped = stopped_;
        if (!stopped_) {
            Token rest = next();
            if (rest.kind != Kind::end)
                fail(rest.line, "unexpected " + describe(rest) + " after the library group");
        }
        return result;
    }

private:
    [[noreturn]] void fail(int line, const std::string& message) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + message);
    }

    bool continuation_at(std::size_t at) const {
        if (at >= text_.size() || text_[at] != '\\')
            return false;
        std::size_t after = at + 1;
        while (after < text_.size() && (text_[after] == ' ' || text_[after] == '\t' || text_[after] == '\r'))
            ++after;
        return after < text_.size() && text_[after] == '\n';
    }

    void skip_comment() {
        int start = line_;
        pos_ += 2;
        while (pos_ + 1 < text_.size() && !(text_[pos_] == '*' && text_[pos_ + 1] == '/')) {
            if (text_[pos_] == '\n')
                ++line_;
            ++pos_;
        }
        if (pos_ + 1 >= text_.size())
            fail(start, "unterminated comment");
        pos_ += 2;
    }

    void skip_space() {
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++pos_;
            } else if (continuation_at(pos_)) {
                pos_ = text_.find('\n', pos_) + 1;
                ++line_;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                skip_comment();
            } else {
                return;
            }
        }
    }

    Token lex() {
        skip_space();
        Token token;
        token.line = line_;
        if (pos_ >= text_.size())
            return token;
        char c = text_[pos_];
        if (c == '"') {
            token.kind = Kind::string;
            ++pos_;
            while (true) {
                if (pos_ >= text_.size())
                    fail(token.line, "unterminated string");
                char s = text_[pos_];
                if (s == '"') {
                    ++pos_;
                    break;
                }
                if (continuation_at(pos_)) {
                    pos_ = text_.find('\n', pos_) + 1;
                    ++line_;
                    continue;
                }
                if (s == '\n')
                    ++line_;
                token.text += s;
                ++pos_;
            }
            return token;
        }
        if (is_special(c)) {
            token.kind = Kind::punct;
            token.text = std::string(1, c);
            ++pos_;
            return token;
        }
        token.kind = Kind::word;
        std::size_t start = pos_;
        while (pos_ < text_.size()) {
            char w = text_[pos_];
            if (std::isspace(static_cast<unsigned char>(w)) || is_special(w) || continuation_at(pos_))
                break;
            if (w == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*')
                break;
            ++pos_;
        }
        token.text = text_.substr(start, pos_ - start);
        return token;
    }

    Token next() {
        if (pending_) {
            Token token = std::move(*pending_);
            pending_.reset();
            return token;
        }
        return lex();
    }

    const Token& peek() {
        if (!pending_)
            pending_ = lex();
        return *pending_;
    }

    // after '(' up to and including ')'
    std::vector<std::string> arguments() {
        std::vector<std::string> values;
        Token token = next();
        if (token.is(')'))
            return values;
        while (true) {
            if (token.kind != Kind::word && token.kind != Kind::string)
                fail(token.line, "expected an argument, found " + describe(token));
            values.push_back(token.text);
            Token separator = next();
            if (separator.is(')'))
                return values;
            if (!separator.is(','))
                fail(separator.line, "expected ',' or ')', found " + describe(separator));
            token = next();
        }
    }

    void statement(Group& parent, int depth) {
        Token name = next();
        if (name.kind != Kind::word)
            fail(name.line, "expected an attribute or group name, found " + describe(name));
        Token after = next();
        if (after.is(':')) {
            Token value = next();
            if (value.kind != Kind::word && value.kind != Kind::string)
                fail(value.line, "expected a value for " + name.text + ", found " + describe(value));
            Token end = next();
            if (!end.is(';'))
                fail(end.line, "expected ';' after " + name.text + " value, found " + describe(end));
            parent.attributes.push_back({name.text, {value.text}, false, name.line});
            return;
        }
        if (!after.is('('))
            fail(after.line, "expected ':' or '(' after " + name.text + ", found " + describe(after));
        std::vector<std::string> values = arguments();
        Token end = next();
        if (end.is(';')) {
            parent.attributes.push_back({name.text, std::move(values), true, name.line});
            return;
        }
        if (!end.is('{'))
            fail(end.line, "expected ';' or '{' after " + name.text + "(...), found " + describe(end));

        Visit visit = filter_ ? filter_(depth, name.text, values) : Visit::keep;
        if (visit == Visit::skip) {
            skip_body(name);
            return;
        }
        Group group;
        group.type = name.text;
        group.args = std::move(values);
        group.line = name.line;
        body(group, depth);
        parent.groups.push_back(std::move(group));
        if (visit == Visit::keep_then_stop && !stopped_)
            stopped_ = true;
    }

    // statements up to and including the closing brace
    void body(Group& group, int depth) {
        while (true) {
            const Token& token = peek();
            if (token.is('}')) {
                next();
                return;
            }
            if (token.kind == Kind::end)
                fail(token.line, "missing '}' of " + group.type + " group opened at line " +
                                     std::to_string(group.line));
            statement(group, depth + 1);
            if (stopped_)
                return;
        }
    }

    // balanced scan of a group that is not needed, strings and comments honoured
    void skip_body(const Token& name) {
        int depth = 1;
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (c == '"') {
                int start = line_;
                ++pos_;
                while (pos_ < text_.size() && text_[pos_] != '"') {
                    if (text_[pos_] == '\n')
                        ++line_;
                    ++pos_;
                }
                if (pos_ >= text_.size())
                    fail(start, "unterminated string");
                ++pos_;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                skip_comment();
            } else if (c == '{') {
                ++depth;
                ++pos_;
            } else if (c == '}') {
                ++pos_;
                if (--depth == 0)
                    return;
            } else {
                ++pos_;
            }
        }
        fail(line_, "missing '}' of " + name.text + " group opened at line " + std::to_string(name.line));
    }

    const std::string& text_;
    std::string source_;
    const GroupFilter& filter_;
    std::size_t pos_ = 0;
    int line_ = 1;
    bool stopped_ = false;
    std::optional<Token> pending_;
};

std::string trim(const std::string& text) {
    std::size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string lower(std::string text) {
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}

ParseResult parse_liberty(const std::string& text, const std::string& source, const GroupFilter& filter) {
    return Parser(text, source, filter).parse();
}

ParseResult read_liberty(const std::string& path, const GroupFilter& filter) {
    std::ifstream input(path, std::ios::binary);
    if (!input)
        throw std::runtime_error("cannot read Liberty file " + path);
    std::ostringstream buffer;
    buffer << input.rdbuf();
    if (input.bad())
        throw std::runtime_error("cannot read Liberty file " + path);
    return parse_liberty(buffer.str(), path, filter);
}

double parse_number(const std::string& text, const std::string& where) {
    std::string trimmed = trim(text);
    if (trimmed.empty())
        throw std::runtime_error(where + ": empty number");
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(trimmed.c_str(), &end);
    if (end != trimmed.c_str() + trimmed.size() || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + trimmed + "' is not a number");
    return value;
}

std::vector<double> parse_number_list(const std::string& text, const std::string& where) {
    std::vector<double> numbers;
    if (trim(text).empty())
        return numbers;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = text.find(',', start);
        numbers.push_back(parse_number(text.substr(start, comma - start), where));
        if (comma == std::string::npos)
            return numbers;
        start = comma + 1;
    }
}

double time_unit_seconds(const std::string& unit) {
    std::string text = trim(unit);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    std::string suffix = lower(trim(std::string(end)));
    double scale = 0;
    if (suffix == "s")
        scale = 1;
    else if (suffix == "ms")
        scale = 1e-3;
    else if (suffix == "us")
        scale = 1e-6;
    else if (suffix == "ns")
        scale = 1e-9;
    else if (suffix == "ps")
        scale = 1e-12;
    else if (suffix == "fs")
        scale = 1e-15;
    if (end == text.c_str() || scale == 0 || !(value > 0) || !std::isfinite(value))
        throw std::runtime_error("time_unit '" + unit + "' is not a time such as 1ns");
    return value * scale;
}

double capacitance_unit_farads(double value, const std::string& unit) {
    std::string name = lower(trim(unit));
    double scale = 0;
    if (name == "ff")
        scale = 1e-15;
    else if (name == "pf")
        scale = 1e-12;
    if (scale == 0 || !(value > 0) || !std::isfinite(value))
        throw std::runtime_error("capacitive_load_unit (" + std::to_string(value) + ", " + unit +
                                 ") is not a capacitance in ff or pf");
    return value * scale;
}

}
