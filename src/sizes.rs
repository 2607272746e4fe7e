// ---------------------------------------------------------------------------
// sizes.rs    reading sizing files with file-and-line errors
// ---------------------------------------------------------------------------

use std::fmt;
use std::ops::Range;
use std::path::{Path, PathBuf};

use serde::de::{self, Deserializer, Visitor};
use serde::Deserialize;

use crate::device::{Nfet, Pfet, PolyKind, PolyResistor, Size, SizeError, BLOCK_AREA_MAX};
use crate::pdk;
use crate::units::Nm;

/// No drawn length can exceed the block's area limit over the narrowest
/// shape the kit allows, so a longer one is refused before it is drawn.
pub const LENGTH_MAX: Nm = Nm((BLOCK_AREA_MAX / pdk::POLY_WIDTH.0 as i128) as i64);

/// A fault in an input file, located where it can be.
#[derive(Debug, Clone, PartialEq)]
pub struct InputError {
    pub path: PathBuf,
    pub line: Option<usize>,
    pub message: String,
}

impl fmt::Display for InputError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.path.display(), line, self.message),
            None => write!(f, "{}: {}", self.path.display(), self.message),
        }
    }
}

impl std::error::Error for InputError {}

/// The text of an input file, or an error that names it and `what` it is.
pub fn read_text(path: &Path, what: &str) -> Result<String, InputError> {
    std::fs::read_to_string(path).map_err(|error| InputError {
        path: path.to_path_buf(),
        line: None,
        message: format!("cannot read the {what}: {error}"),
    })
}

/// A length in micrometres as written in TOML, integer or float.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Micrometres(pub f64);

impl<'de> Deserialize<'de> for Micrometres {
    fn deserialize<D: Deserializer<'de>>(deserializer: D) -> Result<Self, D::Error> {
        struct Number;
        impl Visitor<'_> for Number {
            type Value = Micrometres;
            fn expecting(&self, f: &mut fmt::Formatter) -> fmt::Result {
                f.write_str("a length in micrometres")
            }
            fn visit_i64<E: de::Error>(self, value: i64) -> Result<Micrometres, E> {
                Ok(Micrometres(value as f64))
            }
            fn visit_f64<E: de::Error>(self, value: f64) -> Result<Micrometres, E> {
                Ok(Micrometres(value))
            }
        }
        deserializer.deserialize_any(Number)
    }
}

/// The sizes of one fet as a sizing file gives them.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FetEntry {
    pub width_um: toml::Spanned<Micrometres>,
    pub length_um: toml::Spanned<Micrometres>,
    pub fingers: toml::Spanned<u32>,
}

impl FetEntry {
    /// Where the size that a check names is written.
    pub fn span(&self, size: Size) -> Range<usize> {
        match size {
            Size::Width => self.width_um.span(),
            Size::Length => self.length_um.span(),
            Size::Fingers => self.fingers.span(),
        }
    }
}

/// The line of a passive's width or length, as its check names it.
pub fn plane_span(size: Size, width: &toml::Spanned<Micrometres>, length: &toml::Spanned<Micrometres>) -> Range<usize> {
    if size == Size::Length { length.span() } else { width.span() }
}

/// A sizing file's text, with what is needed to point at a line of it.
pub struct SizingText {
    pub path: PathBuf,
    pub text: String,
}

impl SizingText {
    pub fn read(path: &Path) -> Result<SizingText, InputError> {
        let text = read_text(path, "sizing file")?;
        Ok(SizingText { path: path.to_path_buf(), text })
    }

    pub fn parse<T: serde::de::DeserializeOwned>(&self) -> Result<T, InputError> {
        toml::from_str(&self.text).map_err(|error| InputError {
            path: self.path.clone(),
            line: error.span().map(|span| self.line_of(&span)),
            message: error.message().to_string(),
        })
    }

    pub fn line_of(&self, span: &Range<usize>) -> usize {
        self.text[..span.start.min(self.text.len())].matches('\n').count() + 1
    }

    pub fn error(&self, span: &Range<usize>, message: impl Into<String>) -> InputError {
        InputError { path: self.path.clone(), line: Some(self.line_of(span)), message: message.into() }
    }

    /// Refuses any kit but the one the generators draw for.
    pub fn kit(&self, kit: &toml::Spanned<String>) -> Result<(), InputError> {
        if kit.get_ref() != pdk::KIT {
            return Err(self.error(
                &kit.span(),
                format!("kit '{}' is not supported; spoolsizer draws on {} only", kit.get_ref(), pdk::KIT),
            ));
        }
        Ok(())
    }

    /// Width, length and fingers of a fet entry, the lengths on the grid.
    pub fn fet(&self, entry: &FetEntry) -> Result<(Nm, Nm, u32), InputError> {
        Ok((self.length(&entry.width_um)?, self.length(&entry.length_um)?, *entry.fingers.get_ref()))
    }

    /// An nfet from its entry, checked against the kit.
    pub fn nfet(&self, entry: &FetEntry) -> Result<Nfet, InputError> {
        let (width, length, fingers) = self.fet(entry)?;
        let device = Nfet { width, length, fingers };
        device.check().map_err(|error| self.refused(error, |size| entry.span(size)))?;
        Ok(device)
    }

    /// A pfet from its entry, checked against the kit.
    pub fn pfet(&self, entry: &FetEntry) -> Result<Pfet, InputError> {
        let (width, length, fingers) = self.fet(entry)?;
        let device = Pfet { width, length, fingers };
        device.check().map_err(|error| self.refused(error, |size| entry.span(size)))?;
        Ok(device)
    }

    /// A poly resistor from its model, width and length entries, checked
    /// against the kit.
    pub fn poly_resistor(
        &self,
        model: &toml::Spanned<String>,
        width: &toml::Spanned<Micrometres>,
        length: &toml::Spanned<Micrometres>,
    ) -> Result<PolyResistor, InputError> {
        let kind = PolyKind::from_model(model.get_ref()).ok_or_else(|| {
            self.error(&model.span(), format!("model '{}' is not res_high_po or res_xhigh_po", model.get_ref()))
        })?;
        let resistor = PolyResistor { kind, width: self.length(width)?, length: self.length(length)? };
        resistor.check().map_err(|error| self.refused(error, |size| plane_span(size, width, length)))?;
        Ok(resistor)
    }

    /// A device check's refusal, at the line of the size it names.
    pub fn refused(&self, error: SizeError, span: impl Fn(Size) -> Range<usize>) -> InputError {
        self.error(&span(error.size), error.message)
    }

    /// The length of a spanned value on the grid, or an error at its line.
    pub fn length(&self, value: &toml::Spanned<Micrometres>) -> Result<Nm, InputError> {
        let um = value.get_ref().0;
        if um <= 0.0 {
            return Err(self.error(&value.span(), format!("{um} um is not a positive length")));
        }
        if um > LENGTH_MAX.0 as f64 / 1000.0 {
            return Err(self.error(
                &value.span(),
                format!(
                    "{um} um exceeds {LENGTH_MAX} um, the longest side of any device within the block's area limit of {} um2",
                    BLOCK_AREA_MAX / 1_000_000
                ),
            ));
        }
        Nm::from_um(um).map_err(|message| self.error(&value.span(), message))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[derive(Deserialize)]
    #[serde(deny_unknown_fields)]
    struct Sample {
        width_um: toml::Spanned<Micrometres>,
    }

    fn text(body: &str) -> SizingText {
        SizingText { path: PathBuf::from("sizing/sample.toml"), text: body.to_string() }
    }

    #[test]
    fn integer_and_float_lengths_are_read() {
        let file = text("width_um = 2\n");
        let sample: Sample = file.parse().unwrap();
        assert_eq!(file.length(&sample.width_um).unwrap(), Nm(2000));
        let file = text("width_um = 1.41\n");
        let sample: Sample = file.parse().unwrap();
        assert_eq!(file.length(&sample.width_um).unwrap(), Nm(1410));
    }

    #[test]
    fn garbled_line_is_named() {
        let error = text("\n\nwidth_um = = 3\n").parse::<Sample>().err().unwrap();
        assert_eq!(error.line, Some(3));
        assert!(error.to_string().starts_with("sizing/sample.toml:3:"));
    }

    #[test]
    fn off_grid_length_names_its_line() {
        let file = text("# lengths\nwidth_um = 0.151\n");
        let sample: Sample = file.parse().unwrap();
        let error = file.length(&sample.width_um).unwrap_err();
        assert_eq!(error.line, Some(2));
    }

    #[test]
    fn length_just_past_the_bound_is_refused() {
        let file = text("width_um = 200000\n");
        let sample: Sample = file.parse().unwrap();
        assert_eq!(file.length(&sample.width_um).unwrap(), Nm(200_000_000));
        let file = text("width_um = 200000.005\n");
        let sample: Sample = file.parse().unwrap();
        let error = file.length(&sample.width_um).unwrap_err();
        assert_eq!(error.line, Some(1));
        assert!(error.message.contains("exceeds 200000 um"), "{}", error.message);
    }

    #[test]
    fn missing_file_names_the_path() {
        let error = SizingText::read(Path::new("sizing/absent.toml")).err().unwrap();
        assert!(error.to_string().starts_with("sizing/absent.toml: cannot read"));
    }
}
