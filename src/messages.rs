use crate::proof::{DrawingRecord, Drawn, Part, Passed, Phase, Search, State, Width, COMBINED_ENGINE, FIND_ORDERS};
use crate::solver::Engine;
use crate::Error;
use std::path::Path;

// WIDTHS SETTLED

fn standing_of(width: &Width) -> String {
    match (&width.state, width.passed_over) {
        (State::Impossible, _) => "unsat".into(),
        (State::Routed(..), _) => "routed".into(),
        (State::Undecided, _) => "undecided".into(),
        (State::Open, Some(Passed::Refuted)) => format!("passed over with {FIND_ORDERS} proposals refuted"),
        (State::Open, Some(Passed::Limit(engine))) => format!("passed over at {}", Part::Order(engine).key()),
        (State::Open, None) => "open".into(),
    }
}

/// Consecutive widths of one standing joined, as in "5 to 7 sites unsat, 8 sites routed".
pub fn joined(widths: &[(i64, String)]) -> String {
    let mut sorted = widths.to_vec();
    sorted.sort_by_key(|(sites, _)| *sites);
    let mut runs: Vec<(i64, i64, String)> = Vec::new();
    for (sites, text) in sorted {
        match runs.last_mut() {
            Some((_, last, run_text)) if *last + 1 == sites && *run_text == text => *last = sites,
            _ => runs.push((sites, sites, text)),
        }
    }
    if runs.is_empty() {
        return "nothing".into();
    }
    let span = |first: i64, last: i64| match last - first {
        0 => format!("{first} sites"),
        1 => format!("{first} and {last} sites"),
        _ => format!("{first} to {last} sites"),
    };
    runs.iter().map(|(first, last, text)| format!("{} {text}", span(*first, *last))).collect::<Vec<_>>().join(", ")
}

/// Every width searched but the one named, and where it stands.
pub fn standing(search: &Search, except: Option<i64>) -> String {
    let widths: Vec<(i64, String)> = search.widths.iter().filter(|width| Some(width.sites) != except).map(|width| (width.sites, standing_of(width))).collect();
    joined(&widths)
}

// PARTS AND COUNTS

fn limit_text(search: &Search, part: Part) -> String {
    format!("{} ({} {})", part.key(), search.budget.of(part), part.engine().unit())
}

/// A part with its limit and what was spent of it, as in "cuts:z3 (300 resource units: 290 spent
/// at 7 sites and 300 on the cell)".
fn spent_of(search: &Search, part: Part, sites: i64) -> String {
    let (phase, engine) = (part.phase(), part.engine());
    format!(
        "{} ({} {}: {} spent at {sites} sites and {} on the cell)",
        part.key(),
        search.budget.of(part),
        engine.unit(),
        search.spent_at(phase, engine, sites),
        search.spent(phase, engine)
    )
}

fn raise(search: &Search, part: Part) -> String {
    format!("Raise it with --budget {}=COUNT, COUNT above {}", part.key(), search.budget.of(part))
}

/// The first sentence of a message without its cell, for a table.
pub fn headline(message: &str) -> &str {
    let text = message.split_once(": ").map_or(message, |(_, rest)| rest);
    text.split_once(". ").map_or(text, |(first, _)| first)
}

// MESSAGES

/// Finding's own budget spent at a width, before any width routed.
pub fn finding_out(search: &Search, sites: i64, engine: Engine) -> Error {
    let part = Part::Phase(Phase::Find, engine);
    let model = search.last_out.as_ref().filter(|out| out.part == part).map(|out| out.model.display().to_string()).unwrap_or_default();
    Error(format!(
        "{}: finding ran out of {} at {sites} sites, with no width routed. Settled: {}. Budget: {}, the last solve on {model}. {}.",
        search.problem.cell.name,
        part.key(),
        standing(search, Some(sites)),
        spent_of(search, part, sites),
        raise(search, part)
    ))
}

/// No proposal routed over the whole span of widths.
pub fn nothing_routed(search: &Search, lowest: i64, highest: i64) -> Error {
    let cell = &search.problem.cell.name;
    let mut limited: Vec<Engine> = search.widths.iter().filter_map(|width| match width.passed_over {
        Some(Passed::Limit(engine)) => Some(engine),
        _ => None,
    }).collect();
    limited.sort_by_key(|engine| engine.name());
    limited.dedup();
    let settled = standing(search, None);
    let advice = match (&search.last_out, limited.is_empty()) {
        (Some(out), false) => {
            let raises: Vec<String> = limited.iter().map(|engine| raise(search, Part::Order(*engine))).collect();
            format!("The last solve stopped at {} at {} sites, on {}. {}.", limit_text(search, out.part), out.sites, out.model.display(), raises.join(". "))
        }
        _ => format!("Every width refuted its {FIND_ORDERS} proposals within its limits, so no part of the budget would widen the search."),
    };
    Error(format!("{cell}: no proposal routed from {lowest} to {highest} sites, the search's span. Settled: {settled}. {advice}"))
}

/// One site narrower than the routed width left undecided by the combined model. Given a
/// pending list, the cell fails and the message says how to draw it anyway; without one, the
/// cell is drawn under its row and the message is a note.
pub fn undecided(search: &Search, routed: i64, pending: Option<&Path>) -> String {
    let cell = &search.problem.cell.name;
    let sites = routed - 1;
    let part = Part::Phase(Phase::Combined, COMBINED_ENGINE);
    let headline = match pending {
        Some(_) => format!("{cell}: {sites} sites, one narrower than the {routed} sites routed, is not decided: {} ran out.", part.key()),
        None => format!("{cell}: drawn at {routed} sites with {sites} sites left undecided under the row todo:proof:{cell}: {} ran out.", part.key()),
    };
    let story = match search.width(sites).map(|width| (width.handed_over, width.budget_out, width.cuts.len())) {
        Some((true, _, refuted)) => format!(" The cut loop refuted {refuted} orders at {sites} sites, finding's included, and handed over to the combined model."),
        Some((false, Some((_, engine, _)), _)) => format!(" The cut loop ran out of {} and handed over to the combined model.", spent_of(search, Part::Phase(Phase::Cuts, engine), sites)),
        Some((false, None, _)) => format!(" An order at {sites} sites gave an empty core, which only the combined model can confirm."),
        None => String::new(),
    };
    let model = search.file("route", sites, 0, COMBINED_ENGINE);
    let hint = match pending {
        Some(list) => format!(", or add the row todo:proof:{cell} to {} to draw the cell at {routed} sites with {sites} sites undecided", list.display()),
        None => String::new(),
    };
    format!(
        "{headline} Settled: {}.{story} Budget: {}, the last solve on {}. {}{hint}.",
        standing(search, Some(sites)),
        spent_of(search, part, sites),
        model.display(),
        raise(search, part)
    )
}

/// A drawing solve that ran out, so that an earlier routed solution is drawn as it stands.
pub fn drawing_note(search: &Search, drawing: &DrawingRecord) -> Option<String> {
    if drawing.status != "run-out" {
        return None;
    }
    let part = Part::Phase(Phase::Drawing, Engine::Z3);
    let solution = match drawing.drawn {
        Drawn::Rerouted => "the re-route's solution",
        _ => "the search's routed solution",
    };
    Some(format!(
        "{}: drawn at {} sites from {solution} as it stands, because the drawing solve ran out of {}. {}, for a drawing that meets the drawing objectives.",
        search.problem.cell.name,
        drawing.sites,
        spent_of(search, part, drawing.sites),
        raise(search, part)
    ))
}
